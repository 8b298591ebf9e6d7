* bias current from a cascoded pmos mirror on vdd: its output resistance, and its route's capacitance
iib vdd ibias {ibias_ua * 1u}
rib vdd ibias 20meg
cib ibias 0 {cpin}
