row deck with a light schedule, for the schedule reader's test
.param ramp  = 5u
.param row   = 7u
.param first = {ramp + 2.4u}
.param tstop = {first + 5 * row}
.func light(t) = 200p * (t > first + 2 * row) - 100p * (t > first + 3 * row)
.end
