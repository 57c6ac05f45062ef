"""Views written from a cell's circuit or layout: CDL, LEF, Verilog, datasheets."""
