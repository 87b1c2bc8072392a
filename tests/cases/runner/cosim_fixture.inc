* runner test fixture with logic
.include tests/cases/runner/cosim.spice
xlogic clk q logic_block
