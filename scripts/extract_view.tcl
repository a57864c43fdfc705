# The project's RC view of one sub-cell: Magic's extraction, with resistance on some nets only.
# Environment: VIEW_CELL, VIEW_GDS, VIEW_LABELS (net layer x0 y0 x1 y1 in um), VIEW_PORTS in the schematic's
# order, VIEW_DIR, and VIEW_NETS, the nets given resistance.
crashbackups stop
if {[catch {
    set cell $env(VIEW_CELL)
    drc off
    gds readonly false
    gds read $env(VIEW_GDS)
    if {[cellname list exists $cell] eq 0} { error "the GDS holds no cell $cell" }
    cd $env(VIEW_DIR)

    # FLAT COPY with the schematic's net names: the cells' own pin labels are dropped and each sub-cell net is
    # labelled once, so that Magic names the net and its pieces as the schematic does
    load $cell
    select top cell
    flatten -nolabels view
    load view
    select top cell
    snap internal
    set labels 0
    set file [open $env(VIEW_LABELS)]
    foreach line [split [read $file] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line net layer x0 y0 x1 y1
        # every label is a point at the middle of its box, where the GDS has a port's text: a label over a whole
        # pin would join the wire under it into one node
        set index [lsearch -exact $env(VIEW_PORTS) $net]
        set x0 [set x1 [expr {($x0 + $x1) / 2.0}]]
        set y0 [set y1 [expr {($y0 + $y1) / 2.0}]]
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $net c $layer
        incr labels
        # the sub-cell's ports in the schematic's order, each made once at its first label
        if {$index >= 0 && ![info exists made($net)]} {
            port make [expr {$index + 1}]
            set made($net) 1
        }
    }
    close $file
    puts "LABELS $labels PORTS [array size made]"

    # EXTRACTION: capacitance on every net, resistance on those of VIEW_NETS
    extract do local
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    # an empty list gives every net resistance
    foreach net $env(VIEW_NETS) { extresist include $net }
    extresist all
    ext2spice extresist on
    ext2spice -o view.spice
} problem]} { puts "Error: $problem"; quit -noprompt } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
