offset of the rrbuf follower at one input common mode
* ==============================================================================
* offset.sp   follower offset at common mode vcm
* ==============================================================================

.param vcm = 0.6

* ------------------------------------------------------------------------------
* Supply, reference and column line
* ------------------------------------------------------------------------------
vdd    vdd   0     dc {vdd}  pwl(0 0 5u {vdd})
iref   vdd   bias  dc 0.2u   pwl(0 0 5u 0.2u)
vin    cm    0     dc {vcm}  pwl(0 0 5u {vcm})
rs     cm    inp   40k
cs     inp   0     1p

* ------------------------------------------------------------------------------
* Follower with its sample load
* ------------------------------------------------------------------------------
xbuf   inp   out   out   bias  0 vdd 0 rrbuf
cl     out   0     2p
cw     out   0     50f

.control
set num_threads=1
save v(inp) v(out)
tran 20n 40u
let vin_end = v(inp)[length(v(inp)) - 1]
let vout_end = v(out)[length(v(out)) - 1]
echo "vin = $&vin_end" > offset_levels.txt
echo "vout = $&vout_end" >> offset_levels.txt
.endc

.end
