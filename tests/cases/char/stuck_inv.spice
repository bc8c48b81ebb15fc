* stuck_inv.spice -- stand-in inverter whose output never leaves VDD
* The delay and transition measurements of every point fail.
.subckt inv_hv A Y VDD VSS
rtie  VDD Y 1k
cin   A VSS 10f
.ends inv_hv
