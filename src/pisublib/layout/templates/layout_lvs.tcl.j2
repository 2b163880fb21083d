# netgen batch script written by pisublib.layout.netgen: compares the extracted
# layout netlist of one cell with its schematic netlist under the kit's netgen
# set-up (which compares w and l of sg13_lv_nmos/sg13_lv_pmos within its
# tolerance). Any Tcl error exits 2; the last line printed on success is the
# done marker.
set cell {{ cell | tcl }}
set layout_netlist {{ layout_netlist | tcl }}
set schematic {{ schematic | tcl }}
set setup_file {{ setup | tcl }}
set report {{ report | tcl }}

if {[catch {
    lvs [list $layout_netlist $cell] [list $schematic $cell] $setup_file $report
} message]} {
    puts stdout "{{ error_marker }} $message"
    exit 2
}
puts stdout "{{ done_marker }}"
quit
