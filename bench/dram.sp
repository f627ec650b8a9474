* DRAM end of the bench (not IP, no corner spread)

* read driver
* The source is the ideal pin level with the edges in its PWL. The switch
* releases the pin after the postamble so that our termination takes it.
.subckt dram_driver pin level enable vss
Rdrive level drive 33
Srelease drive pin enable vss dram_release
Cpad pin vss 200f
.model dram_release sw vt=0.35 vh=0.1 ron=1 roff=1e9
.ends dram_driver

* write receiver
* 48 ohm termination to VDDQ and the pad capacitance
.subckt dram_receiver pin vddq vss
Rterm pin vddq 48
Cpad pin vss 200f
.ends dram_receiver

* neighbour aggressor, always driven
.subckt aggressor pin level vss
Rdrive level pin 34
.ends aggressor

* far end of a neighbour, as our own terminated pad
.subckt neighbour_end pin vddq vss
Rterm pin vddq 48
Cpad pin vss 200f
.ends neighbour_end
