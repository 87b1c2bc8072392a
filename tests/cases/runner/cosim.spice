* runner test logic wrapper
.subckt logic_block clk q
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/logic.vvp"]
.ends
