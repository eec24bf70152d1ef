{"cell": "pair", "devices": 2}
this file is not a SPICE netlist; it defines no .subckt
