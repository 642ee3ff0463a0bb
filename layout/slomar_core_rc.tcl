# read from the GDS, as signoff reads the core, so that via rows are arrays of cuts
cd build/layout
gds read slomar_core.gds
load slomar_core
flatten slomar_rc
load slomar_rc
select top cell
port makeall

# Each port is taken at the centre of its pin, since the network joins a port at one point only.
units internal
foreach {net layer} {vss metal4 drain metal3} {
    findlabel $net
    set index [port $net index]
    lassign [box values] x1 y1 x2 y2
    erase labels
    box values [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    label $net c $layer
    port make $index
}

extract all
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice merge none
ext2spice -o slomar_rc.spice
quit -noprompt
