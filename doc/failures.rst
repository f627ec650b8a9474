Design failures
===============

Each entry is a failure met while the lane was designed, with its cause and the fix that stands in the sources now.

Serialiser
----------

tx_clk too slow with doubled wire loads
   With ``wire=2`` at ss the b-side latch of mux2to1 had only 22.5 ps of setup. The divider drove its 4.5 fF output load with a 5-fin stage, so tx_clk had 24 ps edges. The divider output, slave pass gate, NAND and clock inverters were enlarged, and so was the clock phase in mux4to2. The margin is now 35.3 ps at ss with doubled wire (mux bench).

Latch output dip read as an edge
   The mux bench's 20-80 % edge measurement paired a 0.2 V dip on a latch output (the moment its select gate joins the mux node) with the next real edge and reported an 887 ps edge. The edge search now skips any excursion that turns back before the far level, and a short test holds it.

Driver
------

Singular matrix at the operating point
   The plain Newton start of the leg-table DC run reported a singular matrix on the wide trim-gate nodes before gmin stepping solved it, and the bench runner takes that line as fatal. The leg decks start with ``.option noopiter`` and go straight to gmin stepping.

Leg gate edges too slow
   The first sizing gave 23 to 27 ps gate edges at tt against the 20 ps target, because the leg NAND2 gates and the predriver NAND chain were too weak. The leg NAND2 gates (13 fins on the bit-4 stack), the predriver NAND2 gates and the data buffer were enlarged. The worst edge is now 13.9 ps at tt and 19.95 ps at ss with every trim bit on.

Crowbar on the falling data edge
   The pull-up path has two more predriver stages than the pull-down, so its slow up_b rise turned the PMOS off 17.5 ps after the NMOS turned on. The stages were sized unequally (up_b pull-up 10 fins, NAND pull-down 8, NOR pull-down 2), which brings the overlap to 0.5 ps at tt.

Channel
-------

Loss high on the first ladder
   The ladder first gave 4.18 dB at 4 GHz, because the inductance of the skin branches and the ladder's own loss had not been counted in the skin coefficient. The board coefficient was refitted from 7.9e-3 to 7.4e-3 ohm/m/sqrt(Hz), which gives 4.01 dB.

Measurements
------------

Energy test blind to a sign flip
   ``pytest.approx`` has an absolute tolerance of 1e-12, which swallows energies near 1e-13 J, so a flipped sign passed. Every energy comparison now sets ``abs=0``.
