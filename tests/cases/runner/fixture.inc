* runner test fixture
.include tests/cases/runner/levels.spice
xdut inp inn out vdd vss top_block
cload out 0 20p
