# mcml_block: placed by axmel, routed by OpenROAD
# Run from the block's run folder by `axmel build block`, which writes place.tcl there and sets:
#   TECH_LEF      the kit's technology LEF of the flow's ihp-sg13g2 platform
#   CELL_LEFS     the cells' LEF, as the build wrote them
#   BLOCK_VERILOG BLOCK_SDC  the block's netlist and clocks, from flow/
#   ROUTE_SEED ROUTE_ITERATIONS  the router's fixed seed and its limit by count
set start [clock milliseconds]
proc step {name} {
  puts "mcml_block: $name ([expr {([clock milliseconds] - $::start) / 1000.0}] s)"
}

# Read the technology, the cells and the netlist
read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(BLOCK_VERILOG)
link_design mcml_block
read_sdc $::env(BLOCK_SDC)
step "read"

# Place the rows, the pins and the special nets
source place.tcl
step "placed"

# Tracks: Metal3 and Metal5 on the cells' pin grid (0.21 um plus 0.42 um steps), Metal4 on 0.48 um
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# Route the signal nets on Metal3 to Metal5; the special nets are drawn already
set_routing_layers -signal Metal3-Metal5 -clock Metal3-Metal5
global_route -verbose
step "global route"
detailed_route -or_seed $::env(ROUTE_SEED) \
  -droute_end_iter $::env(ROUTE_ITERATIONS) -output_drc route_drc.rpt -verbose 1
step "detailed route"

# Results
write_def mcml_block.def
write_db mcml_block.odb
write_verilog mcml_block_routed.v
step "written"
