deck with a project include, for the include test
.include $ROOT/tests/cases/model/root_included.spice
.model cosim d_cosim sim_args=["$ROOT/build/sequencer.vvp"]
.end
