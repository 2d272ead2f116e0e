deck whose include is missing, for the include test
.include $ROOT/tests/cases/model/no_such_file.spice
.end
