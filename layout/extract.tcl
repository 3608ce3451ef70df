# Run by layout/extract.py, which sets GDS, OUT and PROBES (layer x y ..., in um).
if {[catch {
    # READ
    # The kit's generator cells are read flat. Read as cells, Magic makes no resistor, because
    # EXTBlock lies in the top cell and the poly in the generator's cell, and it leaves the p-well
    # drawn in the top cell apart from the switch's taps.
    gds flatglob rppd_*
    gds flatglob sg13_hv_*
    gds flatglob cap_cmim_*
    gds read $env(GDS)
    load jiaseg_power_stage
    select top cell
    units microns

    # EXTRACT
    cd $env(OUT)
    extract all
    ext2spice cthresh 0
    ext2spice -o jiaseg_power_stage.spice

    # WELL NETS
    set wells [open jiaseg_power_stage.wells w]
    foreach {layer x y} $env(PROBES) {
        box values [expr {$x-0.01}] [expr {$y-0.01}] [expr {$x+0.01}] [expr {$y+0.01}]
        select clear
        select area $layer
        puts $wells "$layer $x $y [getnode]"
    }
    close $wells
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
