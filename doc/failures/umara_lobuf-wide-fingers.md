# LO buffer pulses shrank to 12 % duty

The first LO buffer (a NAND and three inverters at fanout 3) turned the 25 % pulses at 2.4 GHz into 12 % pulses
that never passed 0.9 V at tt, because an FO4 inverter takes 67 ps on this kit and the 104 ps pulse cannot pass
four such stages. A NAND and one inverter, drawn as single wide fingers, still gave 15 %: a single 48 um PMOS
driving 175 fF rose in 76 ps (10 to 90 %), against 31 ps for the same width in 4 um fingers, so the kit model
makes a wide single finger slow (most likely its gate resistance, which grows with finger width).
We kept the two stages and drew every device in 2 um fingers, which gives 30 to 65 ps edges at the switch gates.
