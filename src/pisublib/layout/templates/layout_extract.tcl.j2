# Magic batch script written by pisublib.layout.magic: reads the kit's
# standard-cell GDS, extracts one cell and writes its netlist with ext2spice
# in LVS style (devices as the kit's sg13_lv_nmos/sg13_lv_pmos with w and l).
# Any Tcl error exits 2; the last line printed on success is the done marker.
set cell {{ cell | tcl }}
set gds_file {{ gds | tcl }}
set run_dir {{ run_dir | tcl }}
set netlist {{ netlist | tcl }}

if {[catch {
    gds read $gds_file
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "cell $cell is not in GDS $gds_file"
    }
    load $cell
    select top cell
    extract path $run_dir
    extract all
    ext2spice lvs
    ext2spice -o $netlist
} message]} {
    puts stdout "{{ error_marker }} $message"
    exit 2
}
puts stdout "{{ done_marker }}"
quit -noprompt
