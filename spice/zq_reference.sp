* ZQ reference, VDDQ/2 from two matched on-die resistors
.subckt zq_reference ref vddq vss
Rtop vddq ref {2k*rscale}   $ 2 kohm: 175 uA at 0.7 V, 1 kohm source for the comparator
Rbottom ref vss {2k*rscale} $ matches Rtop, so the ratio holds at every rscale
Cdecap ref vss {2p*cscale}  $ 2 pF: holds the comparator's kick at evaluation to well under an LSB
Cwref ref vss {0.15f*wire*cscale}
.ends zq_reference
