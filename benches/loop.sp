loop gain of the rrbuf follower over the rated common mode
* ==============================================================================
* loop.sp   follower loop gain by Tian's method
* ==============================================================================

.csparam vsupply = {vdd}

* ------------------------------------------------------------------------------
* Supply, references and common mode
* ------------------------------------------------------------------------------
vdd    vdd   0     dc {vdd}  pwl(0 0 5u {vdd})
ira    vdd   biasa dc 0.2u   pwl(0 0 5u 0.2u)
irb    vdd   biasb dc 0.2u   pwl(0 0 5u 0.2u)
vcm    cm    0     dc 0.15   pwl(0 0 5u 0.15)

* column line: pixel follower output resistance and the 1 pF line
rsa    cm    inpa  40k
csa    inpa  0     1p
rsb    cm    inpb  40k
csb    inpb  0     1p

* ------------------------------------------------------------------------------
* Copy A, loop opened by a test voltage
* ------------------------------------------------------------------------------
xa     inpa  inna  outa  biasa 0 vdd 0 rrbuf
vta    inna  outa  dc 0 ac 1
cla    outa  0     2p
cwa    outa  0     50f

* ------------------------------------------------------------------------------
* Copy B, loop opened by a test current
* ------------------------------------------------------------------------------
xb     inpb  innb  outb  biasb 0 vdd 0 rrbuf
vtb    outb  innb  dc 0
itb    0     innb  dc 0 ac 1
clb    outb  0     2p
cwb    outb  0     50f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* buffer devices by role
* Every probe of a buffer device goes through these lists, because an
* extracted netlist renames devices and may split one into parallel fingers.
* benches/loop_run.py puts the netlist's own names in their place.
set inp_side        = ( xm1 xm3 )
set direct_tail     = ( xm5 )
set shifted_tail    = ( xm6 )
set path_pmos       = ( xmf1 xmf2 xmc1 xmc2 xmo )
set path_nmos       = ( xmnc1 xmnc2 xmn1 xmn2 xml )
set direct_nmos     = ( xm1 xm2 )
set shifted_nmos    = ( xm3 xm4 xm6 )
set shifted_pmos    = ( xmlb1 xmlb2 xmls1 xmls2 )
set shifter         = ( xmls2 )
set shifter_bias    = ( xmlb2 )
set shifter_clamp   = ( xmk2 )
set shifted_input   = ( xm4 )
set output          = ( xmo )
set mirror_driver   = ( xmlf )
set mirror_gates    = ( xmn1 xmn2 )
save v(outa) v(inna) i(vtb) v(xa.inns)

* supply ramp
tran 20n 40u
let out_tran = v(outa)[length(v(outa)) - 1]
set tran_out = "$&out_tran"

* operating point, checked against the end of the ramp
op
let out_op = v(outa)
echo "vdd = $&vsupply" > loop_ramp.txt
echo "tran_out = $tran_out" >> loop_ramp.txt
echo "op_out = $&out_op" >> loop_ramp.txt

* common-mode grid, 0.15 V to VDD - 0.15 V in steps of 25 mV or less
let span = vsupply - 0.3
let points = ceil(span/0.025 - 1e-9) + 1
let step = span/(points - 1)
set points = "$&points"
set step = "$&step"
echo "vcm gm_s sat_min_v ls_gm_s ls_cgs_f ls_cl_f ls_rl_ohm out_gm_s out_c_f mirror_gm_s mirror_c_f" > loop_op.txt

setplot new
set sweep = $curplot
let k = 0
while k < $points
  let vin = 0.15 + k*$step
  set vin = "$&vin"
  set index = "$&k"
  alter vcm dc = $&vin

  * operating point of copy A
  * Figures of a role add up over its devices, and margins take the least.
  op
  set opplot = $curplot
  let gm_in = 0
  foreach dev $inp_side
    let gm_in = gm_in + @n.xa.{$dev}.nsg13_lv_nmos[gm]
  end
  let i_direct = 0
  foreach dev $direct_tail
    let i_direct = i_direct + @n.xa.{$dev}.nsg13_lv_nmos[ids]
  end
  let i_shifted = 0
  foreach dev $shifted_tail
    let i_shifted = i_shifted + @n.xa.{$dev}.nsg13_lv_nmos[ids]
  end
  let i_tail = i_direct + i_shifted

  * least VDS - VDSsat over the signal path
  let sat = 1
  foreach dev $path_pmos
    let margin = @n.xa.{$dev}.nsg13_lv_pmos[vds] - @n.xa.{$dev}.nsg13_lv_pmos[vdss]
    if margin < sat
      let sat = margin
    end
  end
  foreach dev $path_nmos
    let margin = @n.xa.{$dev}.nsg13_lv_nmos[vds] - @n.xa.{$dev}.nsg13_lv_nmos[vdss]
    if margin < sat
      let sat = margin
    end
  end

  * A pair and its drivers count only while its tail carries a tenth of the
  * sum, because each pair is meant to be cut off at one end of the range.
  if i_direct > 0.1*i_tail
    foreach dev $direct_nmos
      let margin = @n.xa.{$dev}.nsg13_lv_nmos[vds] - @n.xa.{$dev}.nsg13_lv_nmos[vdss]
      if margin < sat
        let sat = margin
      end
    end
  end
  if i_shifted > 0.1*i_tail
    foreach dev $shifted_nmos
      let margin = @n.xa.{$dev}.nsg13_lv_nmos[vds] - @n.xa.{$dev}.nsg13_lv_nmos[vdss]
      if margin < sat
        let sat = margin
      end
    end
    foreach dev $shifted_pmos
      let margin = @n.xa.{$dev}.nsg13_lv_pmos[vds] - @n.xa.{$dev}.nsg13_lv_pmos[vdss]
      if margin < sat
        let sat = margin
      end
    end
  end

  * level shifter on the inn side, whose body is tied to its source
  let ls_gm = 0
  let ls_cgs = 0
  let ls_cl = 0
  let ls_gds = 0
  foreach dev $shifted_input
    let ls_cl = ls_cl + abs(@n.xa.{$dev}.nsg13_lv_nmos[cgg])
  end
  foreach dev $shifter_bias
    let ls_cl = ls_cl + abs(@n.xa.{$dev}.nsg13_lv_pmos[cjd])
    let ls_gds = ls_gds + @n.xa.{$dev}.nsg13_lv_pmos[gds]
  end
  foreach dev $shifter
    let ls_gm = ls_gm + @n.xa.{$dev}.nsg13_lv_pmos[gm]
    let ls_cgs = ls_cgs + abs(@n.xa.{$dev}.nsg13_lv_pmos[cgs]) + abs(@n.xa.{$dev}.nsg13_lv_pmos[cgb])
    let ls_cl = ls_cl + abs(@n.xa.{$dev}.nsg13_lv_pmos[cjd])
    let ls_gds = ls_gds + @n.xa.{$dev}.nsg13_lv_pmos[gds]
  end
  foreach dev $shifter_clamp
    let ls_cl = ls_cl + abs(@n.xa.{$dev}.nsg13_lv_pmos[cjs])
    let ls_gds = ls_gds + @n.xa.{$dev}.nsg13_lv_pmos[gds]
  end
  let ls_rl = 1/ls_gds

  * output and mirror poles for the hand estimate
  * The mirror's gates are driven by the follower xmlf, so its pole is that
  * follower's gm over the gate capacitance.
  let out_gm = 0
  let out_c = 2.05e-12
  foreach dev $output
    let out_gm = out_gm + @n.xa.{$dev}.nsg13_lv_pmos[gm]
    let out_c = out_c + abs(@n.xa.{$dev}.nsg13_lv_pmos[cgg])
  end
  let mirror_gm = 0
  let mirror_c = 0
  foreach dev $mirror_driver
    let mirror_gm = mirror_gm + @n.xa.{$dev}.nsg13_lv_nmos[gm] + @n.xa.{$dev}.nsg13_lv_nmos[gmb]
    let mirror_c = mirror_c + abs(@n.xa.{$dev}.nsg13_lv_nmos[cgs]) + abs(@n.xa.{$dev}.nsg13_lv_nmos[cjs])
  end
  foreach dev $mirror_gates
    let mirror_c = mirror_c + abs(@n.xa.{$dev}.nsg13_lv_nmos[cgg])
  end

  echo "$vin $&gm_in $&sat $&ls_gm $&ls_cgs $&ls_cl $&ls_rl $&out_gm $&out_c $&mirror_gm $&mirror_c" >> loop_op.txt

  * loop gain and level-shifter response
  ac dec 40 1 1g
  set acplot = $curplot
  let tv = -v(outa)/v(inna)
  let ti = -i(vtb)/(i(vtb) + 1)
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let shift = v(xa.inns)/v(inna)
  wrdata loop_ac_{$index}.txt loopgain shift

  setplot $sweep
  destroy $opplot $acplot
  let k = k + 1
end
.endc

.end
