set design $env(DD_DESIGN)
set library_dir $env(DD_LIBRARY_DIR)
set netlist $env(DD_NETLIST)
set sdf $env(DD_SDF)

foreach library [lsort [glob -directory $library_dir *.lib]] { read_liberty $library }
read_verilog $netlist
link_design $design
read_sdf $sdf
report_annotated_delay -report_unannotated
