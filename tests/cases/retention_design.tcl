read_verilog tests/cases/retention_design.v
link_design retention_design
read_sdc tests/cases/retention_design.sdc
