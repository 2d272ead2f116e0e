* included file that names the project's root, for the include test
.model included d_cosim sim_args=["$ROOT/build/sequencer.vvp"]
