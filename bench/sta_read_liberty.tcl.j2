# Benchmark of Liberty reading: OpenSTA reads one Liberty file once; only read_liberty lies
# between the two clock readings, so the process start-up is not in the printed time.
set pisublib_read_start [clock microseconds]
read_liberty {{ liberty | tcl }}
set pisublib_read_stop [clock microseconds]
puts "{{ timing_label }} [expr {$pisublib_read_stop - $pisublib_read_start}]"
puts "{{ libraries_label }} [llength [get_libs *]]"
puts "{{ done_marker }}"
