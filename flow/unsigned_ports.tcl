# Unsigned top-level ports

# OpenSTA's Verilog reader stops on a signed port declaration, which Yosys copies from the RTL's
# data output, so the RTL module is renamed and wrapped in a top level with plain ports. Tcl's own
# rename hides the Yosys command of that name.
yosys rename sdm_cic sdm_cic_core
read_verilog -sv [file join [file dirname [info script]] sdm_cic_ports.v]
hierarchy -check -top sdm_cic
