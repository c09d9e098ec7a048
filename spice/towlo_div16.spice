* Towlo divide-by-16

.subckt towlo_div16 VDD VSS EN NB CKP CKN DIV

* Divide by 2 in current mode
xlatch1 VDD VSS NB CKP CKN Q2N Q2P Q1P Q1N towlo_cml_latch
xlatch2 VDD VSS NB CKN CKP Q1P Q1N Q2P Q2N towlo_cml_latch

* Convert to CMOS
xconv VDD VSS EN Q2P DIV2 towlo_conv

* Divide by 8 in TSPC
xtspc1 VDD VSS EN DIV2 DIV4 towlo_tspc
xtspc2 VDD VSS EN DIV4 DIV8 towlo_tspc
xtspc3 VDD VSS EN DIV8 DIV towlo_tspc

* Wire loads
* Estimated at 0.1 fF/um of minimum-width metal 1 and 2 over a 40 um by 60 um floor plan.
cq1p Q1P VSS 3f
cq1n Q1N VSS 3f
cq2p Q2P VSS 4f
cq2n Q2N VSS 3f
cdiv2 DIV2 VSS 3f
cdiv4 DIV4 VSS 2f
cdiv8 DIV8 VSS 2f

.ends towlo_div16
