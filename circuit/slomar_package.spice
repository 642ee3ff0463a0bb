.subckt slomar_package vdig vss drain series out vdig_board board feed series_board out_board

* Every die node that leaves the die does so through a 1 nH, 0.1 ohm bond wire. Each
* bond runs from its pad (first node) to the board, so the dots of the coupling lines
* all sit on the die side. Bonds couple by their place along the die's edge, 0.3 to a
* neighbour and 0.15 to a second neighbour, whatever their nets.

* pad order along the die's edge
*   1 vdig  2 vss  3 vss  4 drain  5 vss  6 series  7 vss  8 out  9 vss  10 vss
* vdig sits at the end, beside two ground bonds, so it couples to neither rf bond.
* A ground bond on each side of every rf bond carries that bond's return current
* next to it.

lbond1 vdig bond1 1n
rbond1 bond1 vdig_board 0.1
lbond2 vss bond2 1n
rbond2 bond2 board 0.1
lbond3 vss bond3 1n
rbond3 bond3 board 0.1
lbond4 drain bond4 1n
rbond4 bond4 feed 0.1
lbond5 vss bond5 1n
rbond5 bond5 board 0.1
lbond6 series bond6 1n
rbond6 bond6 series_board 0.1
lbond7 vss bond7 1n
rbond7 bond7 board 0.1
lbond8 out bond8 1n
rbond8 bond8 out_board 0.1
lbond9 vss bond9 1n
rbond9 bond9 board 0.1
lbond10 vss bond10 1n
rbond10 bond10 board 0.1

* neighbours
kbond1_2 lbond1 lbond2 0.3
kbond2_3 lbond2 lbond3 0.3
kbond3_4 lbond3 lbond4 0.3
kbond4_5 lbond4 lbond5 0.3
kbond5_6 lbond5 lbond6 0.3
kbond6_7 lbond6 lbond7 0.3
kbond7_8 lbond7 lbond8 0.3
kbond8_9 lbond8 lbond9 0.3
kbond9_10 lbond9 lbond10 0.3

* second neighbours
kbond1_3 lbond1 lbond3 0.15
kbond2_4 lbond2 lbond4 0.15
kbond3_5 lbond3 lbond5 0.15
kbond4_6 lbond4 lbond6 0.15
kbond5_7 lbond5 lbond7 0.15
kbond6_8 lbond6 lbond8 0.15
kbond7_9 lbond7 lbond9 0.15
kbond8_10 lbond8 lbond10 0.15

.ends slomar_package
