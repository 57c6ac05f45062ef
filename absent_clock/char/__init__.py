"""The characteriser: ngspice decks, worker pool, Liberty writer."""
