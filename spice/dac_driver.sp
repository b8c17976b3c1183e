.subckt dac_driver VDD VSS S SB PH2D EP EPB EN ENB

* positive selection
* The phase goes to input A, next to the output, because it arrives after the selection.
xnandp EPB PH2D S VDD VSS sg13g2_nand2_1
* six switch gates of about 2 fF each, so the smallest cells already give edges well under 1 ns
xinvp EP EPB VDD VSS sg13g2_inv_1

* negative selection
xnandn ENB PH2D SB VDD VSS sg13g2_nand2_1
xinvn EN ENB VDD VSS sg13g2_inv_1

* lines to the three arrays
xwire1 EP VSS cparasitic c=10f
xwire2 EPB VSS cparasitic c=10f
xwire3 EN VSS cparasitic c=10f
xwire4 ENB VSS cparasitic c=10f

.ends dac_driver
