* tests/cases/route: an inverter of minimum-width devices (0.15u). Every source/drain region of it is a
* contacted region 150 nm tall, under the 300 nm a contact cut needs with its Activ enclosure (Cnt_a + 2
* Cnt_c). The router does not widen Activ for a contact, so no placement of this cell routes: a listed miss
* of the synthesiser (signoff/pending, synth:narrow_contact). A kit-style layout would draw a wider Activ
* landing around each contact.
.subckt narrow_inv A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ role=inverter
XMN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ role=inverter
.ends narrow_inv
