* Towlo top

.subckt towlo VDD VSS IBIAS EN CODE0 CODE1 CODE2 REFCLK TM WIN0 WIN1
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 LO16
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 HI13 HI14 HI15 HI16
+ CLKP CLKN CLKDIV VDETP VDETN PASS

* analog front, divider and self-test
xfront VDD VSS IBIAS EN CODE0 CODE1 CODE2 TP TN NB KICK CLKP CLKN VDETP VDETN towlo_front
xdiv VDD VSS EN NB CLKP CLKN CLKDIV towlo_div16
xlogic VDD VSS REFCLK CLKDIV EN TM WIN0 WIN1
+ LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LO8 LO9 LO10 LO11 LO12 LO13 LO14 LO15 LO16
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HI8 HI9 HI10 HI11 HI12 HI13 HI14 HI15 HI16
+ PASS towlo_logic

* estimated wire load of the divided clock route to the logic
cwdiv CLKDIV VSS 15f
.ends towlo
