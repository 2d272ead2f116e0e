* ==============================================================================
* stray.spice   extracted slice with an input on the wrong net
* ==============================================================================

.subckt rrbuf inp inn out bias vdd vss
X0 tail bias vss vss sg13_lv_nmos w=1.4u l=4u as=0.48p ad=0.48p pre_layout=0
X1 vss bias tail vss sg13_lv_nmos w=1.4u l=4u as=0.48p ad=0.48p pre_layout=0
X2 fo inp fd vss sg13_lv_nmos w=5.2u l=2u ng=4 pre_layout=0
X3 tail inn fd vss sg13_lv_nmos w=5.2u l=2u ng=4 pre_layout=0
X4 fo fo vdd vdd sg13_lv_pmos w=4u l=2u ng=2 pre_layout=0
X5 fd fo vdd vdd sg13_lv_pmos w=4u l=2u ng=2 pre_layout=0
X6 out fd vdd vdd sg13_lv_pmos
+ w=8u l=0.5u ng=4 pre_layout=0
X7 vss bias out vss sg13_lv_nmos w=5.6u l=4u ng=4 pre_layout=0
X12 out bias vss vss sg13_lv_nmos w=1.4u l=4u pre_layout=0
X8 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos w=1u l=1u pre_layout=0
X10 fd cz cap_cmim w=20u l=20u
X11 cz out vss rppd w=0.5u l=50u b=0
Cw0 fd vss 1.2e-15
Cw1 out fd 3.4e-15
Rfloat0 net_12_40 0 1e15
.ends rrbuf
