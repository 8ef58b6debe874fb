deck with an include of the project
.include $ROOT/spice/level.spice
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl"]
.end
