* ZQ calibration: replica legs, ZQ pin, reference and comparator
.subckt zq_calibration zq_pin zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4
+ zq_select zq_swap zq_sample zq_high vdd vddq vss

* pull-up search, one replica into the pin
Xpin_up vddq zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pin vddq vss pod_leg_up
Xpin_pad zq_pin vss pad

* pull-down search, a replica at the pull-up result against the pull-down replica
* The node's pull-up takes zq_pu_code, which the controller holds at the
* pull-up result for the whole pull-down search. The slice's pu_code would
* still hold the reset code during the first calibration after reset.
Xnode_up vddq zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 node vddq vss pod_leg_up
Xnode_dn vddq zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 node vddq vss pod_leg_down

Xref ref vddq vss zq_reference
Xcmp zq_pin node ref zq_select zq_swap zq_sample zq_high vdd vss zq_comparator

Cwnode node vss {0.15f*wire*cscale}
.ends zq_calibration
