# Draws the kit's own W = 4, L = 1, four-finger thick-oxide devices with their guard rings,
# for area comparison only. Nothing drawn here is used in a saktile layout.
set out $::env(REFERENCE_DIR)
file mkdir $out
set report [open [file join $out kit_reference.txt] w]

foreach {cell device} {
    kit_nfet_g5v0d10v5_w4_l1_nf4 sky130_fd_pr__nfet_g5v0d10v5
    kit_pfet_g5v0d10v5_w4_l1_nf4 sky130_fd_pr__pfet_g5v0d10v5
} {
    load $cell -silent
    box 0 0 0 0
    magic::gencell sky130::$device ${cell}_device w 4 l 1 nf 4 guard 1
    select top cell
    units microns
    set bbox [box values]
    puts $report "$cell magic_bbox_um [join $bbox { }]"
    gds write [file join $out $cell.gds]
}
close $report
quit -noprompt
