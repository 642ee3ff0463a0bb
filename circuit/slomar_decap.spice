.subckt slomar_decap vdig vss

* The vdig bond and the die's ground bonds form a loop of about 1.1 nH with this capacitance.
* The direct capacitance sets the impedance in the band, the damping branch takes the loop's
* resonance near 400 MHz from a q near 30 to about 3. Thin-oxide gate in inversion gives four
* times the capacitance of mim for the area, and 2 um fingers keep its channel resistance
* well below the reactance at the carrier.

* direct, about 95 pF
xdirect0 vss vdig vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdirect1 vss vdig vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdirect2 vss vdig vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdirect3 vss vdig vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdirect4 vss vdig vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdirect5 vss vdig vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200

* damping branch, about 110 pF through 3 ohm
* The kit's model holds the poly body alone (1.8 ohm here), so r adds the two heads, each two
* rows of 117 contacts at about 152 ohm a contact, with the kit's spread of poly heads.
xdamp_r vdig damp sky130_fd_pr__res_generic_po w=40 l=1.5 r={1.3*sw_poly_head_res} $ near the loop's characteristic impedance
xdamp0 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdamp1 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdamp2 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdamp3 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdamp4 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdamp5 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200
xdamp6 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 nf=200

.ends slomar_decap
