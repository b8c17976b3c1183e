.subckt clock_buffer VDD VSS P1 P1D P2 P2D PL RSTN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB LCK LCKB RST RSTB

* Each true output takes two stages and its complement one, from the same input. The small first stage
* costs about one gate delay, which keeps every pair within about 0.15 ns.

* phase 1, top plates and common-mode feedback
xph1a p1_bar P1 VDD VSS sg13g2_inv_4
* sixteen-finger stages for the three arrays
xph1b PH1 p1_bar VDD VSS sg13g2_inv_16
xph1c PH1B P1 VDD VSS sg13g2_inv_16

* delayed phase 1, 180 sampling gates
xph1da p1d_bar P1D VDD VSS sg13g2_inv_4
xph1db PH1D p1d_bar VDD VSS sg13g2_inv_16
xph1dc PH1DB P1D VDD VSS sg13g2_inv_16

* phase 2, top plates and common-mode feedback
xph2a p2_bar P2 VDD VSS sg13g2_inv_4
xph2b PH2 p2_bar VDD VSS sg13g2_inv_16
xph2c PH2B P2 VDD VSS sg13g2_inv_16

* delayed phase 2, 60 driver inputs
xph2da p2d_bar P2D VDD VSS sg13g2_inv_4
xph2db PH2D p2d_bar VDD VSS sg13g2_inv_16
* light load
xph2dc PH2DB P2D VDD VSS sg13g2_inv_4

* flash clock, 30 comparators
xlcka pl_bar PL VDD VSS sg13g2_inv_4
xlckb LCK pl_bar VDD VSS sg13g2_inv_16
* light load
xlckc LCKB PL VDD VSS sg13g2_inv_4

* reset, high while RSTN is low
xrsta RST RSTN VDD VSS sg13g2_inv_8
xrstb reset_bar RSTN VDD VSS sg13g2_inv_2
* reset switches and common-mode feedback of every block, not timed
xrstc RSTB reset_bar VDD VSS sg13g2_inv_8

* clock trunks across the core
xwire1 PH1 VSS cparasitic c=20f
xwire2 PH1B VSS cparasitic c=20f
xwire3 PH1D VSS cparasitic c=20f
xwire4 PH1DB VSS cparasitic c=20f
xwire5 PH2 VSS cparasitic c=20f
xwire6 PH2B VSS cparasitic c=20f
xwire7 PH2D VSS cparasitic c=20f
xwire8 PH2DB VSS cparasitic c=20f
xwire9 LCK VSS cparasitic c=20f
xwire10 LCKB VSS cparasitic c=20f
xwire11 RST VSS cparasitic c=20f
xwire12 RSTB VSS cparasitic c=20f

.ends clock_buffer
