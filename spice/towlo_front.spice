* Towlo analog front

* The coil stays outside the drawn core as the generated lumped model.
* The drawn blocks bring their own wiring in their extracted netlists. The
* loads below stand for the routes between blocks, which no layout draws
* yet: about 0.2 fF/um for the wide tank and bias routes, and 10 fF at each
* clock output.

* The active part is a subcircuit of its own, so that the model's fit can
* drive it without the tank. The mirror's output (TAILM) and the core's tail
* (TAIL) are separate pins, joined in towlo_front, so that a bench can put an
* ammeter between them.
.subckt towlo_active VDD VSS IBIAS EN TP TN NB KICK CLKP CLKN VDETP VDETN TAILM TAIL

* bias and core
xmirror VDD VSS IBIAS EN NB KICK TAILM towlo_mirror
xcore VDD VSS TP TN TAIL KICK towlo_core

* tank buffers and detector
xbufp VDD VSS EN TP CLKP towlo_buf
xbufn VDD VSS EN TN CLKN towlo_buf
xdet VDD VSS EN KICK NB TP TN VDETP VDETN towlo_det

* estimated routes between blocks
cwtp TP VSS 30f
cwtn TN VSS 30f
cwtail TAIL VSS 15f
cwnb NB VSS 40f
cwkick KICK VSS 8f
cwclkp CLKP VSS 10f
cwclkn CLKN VSS 10f
cwdetp VDETP VSS 5f
cwdetn VDETN VSS 5f
.ends towlo_active

.subckt towlo_front VDD VSS IBIAS EN CODE0 CODE1 CODE2 TP TN NB KICK CLKP CLKN VDETP VDETN
xactive VDD VSS IBIAS EN TP TN NB KICK CLKP CLKN VDETP VDETN TAIL TAIL towlo_active
xbank VDD VSS EN TP TN CODE0 CODE1 CODE2 towlo_bank
xcoil TP TN VSS towlo_coil
.ends towlo_front
