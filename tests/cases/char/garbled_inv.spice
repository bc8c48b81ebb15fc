* garbled_inv.spice -- stand-in inverter with a capacitor value as a word
.subckt inv_hv A Y VDD VSS
spull VDD Y VDD A swhalf
spush Y VSS A VSS swhalf
cin   A VSS tenfemto
.model swhalf sw vt=1.65 vh=0 ron=1k roff=1e12
.ends inv_hv
