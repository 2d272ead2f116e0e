follower slice with its devices listed by role
* ==============================================================================
* roles.sp   device lists of a small follower bench
* ==============================================================================

.control
set inputs    = ( xin1 xin2 )
set tail      = ( xtail )
set loads     = ( xld1 xld2 )
set output    = ( xout )
set sink      = ( xsink xsnk2 )

op
let gm = 0
foreach dev $inputs
  let gm = gm + @n.xa.{$dev}.nsg13_lv_nmos[gm]
end
echo "gm = $&gm"
.endc

.end
