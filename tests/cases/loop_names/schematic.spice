* ==============================================================================
* schematic.spice   small follower slice for the device mapping
* ==============================================================================

.subckt rrbuf inp inn out bias vdd vss
xtail  tail  bias  vss   vss   sg13_lv_nmos w=2.8u l=4u   ng=2
xin1   fo    inp   tail  vss   sg13_lv_nmos w=5.2u l=2u   ng=4
xin2   fd    inn   tail  vss   sg13_lv_nmos w=5.2u l=2u   ng=4
xld1   fo    fo    vdd   vdd   sg13_lv_pmos w=4u   l=2u   ng=2
xld2   fd    fo    vdd   vdd   sg13_lv_pmos w=4u   l=2u   ng=2
xout   out   fd    vdd   vdd   sg13_lv_pmos w=8u   l=0.5u ng=4
xsink  out   bias  vss   vss   sg13_lv_nmos w=5.6u l=4u   ng=4
xsnk2  out   bias  vss   vss   sg13_lv_nmos w=1.4u l=4u   ng=1
xdn    vss   vss   vss   vss   sg13_lv_nmos w=1u   l=1u   ng=1
xcc    fd    cz    cap_cmim w=20u l=20u
xrz    cz    out   vss   rppd w=0.5u l=50u b=0
.ends
