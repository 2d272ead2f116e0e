* ==============================================================================
* rrbuf.spice   rail-to-rail unity-gain buffer
* ==============================================================================
* Expects 0.2 uA into ibias. Current ratios come from equal fingers (NMOS
* 1.4 um, PMOS 1.175 um, both L 4 um) because a single wide NMOS finger
* carries about 40% more current per width than a narrow one in this kit.
* Sizes cite sizing/lookup.py as DEVICE L GM/ID --vds V at tt.

.subckt rrbuf inp inn out ibias stby vdd vss

* ------------------------------------------------------------------------------
* Bias network
* ------------------------------------------------------------------------------
xmr    ibias ibias vss   vss   sg13_lv_nmos w=1.4u   l=4u    ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; nmos 4 20 --vds 0.2: 0.18 uA/um, one finger at 0.2 uA
xmb1   pbx   ibias vss   vss   sg13_lv_nmos w=1.4u   l=4u    ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; unit finger
xmbp   pb    pb    vdd   vdd   sg13_lv_pmos w=4.7u   l=4u    ng=4  as=1.598p ad=1.598p ps=12.12u pd=12.12u ; pmos 4 20 --vds 0.2: 0.053 uA/um, 4.7 um at 0.25 uA
xmb2   pcx   ibias vss   vss   sg13_lv_nmos w=1.4u   l=4u    ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; unit finger
xmcp   pc    pc    vdd   vdd   sg13_lv_pmos w=0.35u  l=2u    ng=1  as=0.119p ad=0.119p ps=1.38u  pd=1.38u  ; pmos 2 11 --vds 0.3: 0.60 uA/um, balances fold source and cascode
xmb3   ncas  pb    vdd   vdd   sg13_lv_pmos w=4.7u   l=4u    ng=4  as=1.598p ad=1.598p ps=12.12u pd=12.12u ; as xmbp
xmnt   ncas  ncas  nx    vss   sg13_lv_nmos w=2u     l=4u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; nmos 4 22 --vds 0.3: 0.12 uA/um, copies the cascode VGS
xmnb   nx    nx    vss   vss   sg13_lv_nmos w=0.25u  l=4u    ng=1  as=0.108p ad=0.108p ps=1.34u  pd=1.34u  ; nmos 4 11 --vds 0.3: 1.07 uA/um, sets the mirror VDS

* ------------------------------------------------------------------------------
* Input pairs and tails
* ------------------------------------------------------------------------------
xm5    td    ibias vss   vss   sg13_lv_nmos w=5.6u   l=4u    ng=4  as=1.904p ad=1.904p ps=13.92u pd=13.92u ; four unit fingers, direct tail
xm1    fo    inp   td    vss   sg13_lv_nmos w=10.4u  l=2u    ng=8  as=3.536p ad=3.536p ps=26.24u pd=26.24u ; nmos 2 29 --vds 0.6: 0.045 uA/um, 21 um2 for offset
xm2    fd    inn   td    vss   sg13_lv_nmos w=10.4u  l=2u    ng=8  as=3.536p ad=3.536p ps=26.24u pd=26.24u ; as xm1
xm6    ts    sg    vss   vss   sg13_lv_nmos w=5.6u   l=4u    ng=4  as=1.904p ad=1.904p ps=13.92u pd=13.92u ; four unit fingers, shifted tail
xm3    fo    inps  ts    vss   sg13_lv_nmos w=10.4u  l=2u    ng=8  as=3.536p ad=3.536p ps=26.24u pd=26.24u ; identical to xm1
xm4    fd    inns  ts    vss   sg13_lv_nmos w=10.4u  l=2u    ng=8  as=3.536p ad=3.536p ps=26.24u pd=26.24u ; identical to xm1

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------
xmlb1  inps  pb    vdd   vdd   sg13_lv_pmos w=15.275u l=4u   ng=13 as=5.194p ad=5.194p ps=39.39u pd=39.39u ; 13 PMOS fingers, 0.8 uA
xmls1  vss   inp   inps  inps  sg13_lv_pmos w=10u    l=1u    ng=8  as=3.4p   ad=3.4p   ps=25.44u pd=25.44u ; pmos 1 25 --vds 0.6: 0.085 uA/um, 10 um2 for matching
xmlb2  inns  pb    vdd   vdd   sg13_lv_pmos w=15.275u l=4u   ng=13 as=5.194p ad=5.194p ps=39.39u pd=39.39u ; as xmlb1
xmls2  vss   inn   inns  inns  sg13_lv_pmos w=10u    l=1u    ng=8  as=3.4p   ad=3.4p   ps=25.44u pd=25.44u ; as xmls1

* Clamp the shifted gates near VDD - 0.2 V. Without it they reach VDD at high
* common mode and xm3/xm4 short fo to fd through their channels.
xmk1   vss   pc    inps  vdd   sg13_lv_pmos w=1u     l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; pmos 0.5 30 --vds 0.6, off below the clamp level
xmk2   vss   pc    inns  vdd   sg13_lv_pmos w=1u     l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; as xmk1

* ------------------------------------------------------------------------------
* Current-sensing switch
* ------------------------------------------------------------------------------
* replica of the direct pair, one quarter
xmst   st    ibias sts   vss   sg13_lv_nmos w=1.4u   l=4u    ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; one finger against four in xm5
xms1   sp    inp   st    vss   sg13_lv_nmos w=2.6u   l=2u    ng=2  as=0.884p ad=0.884p ps=6.56u  pd=6.56u  ; two fingers against eight in xm1
xms2   sp    inn   st    vss   sg13_lv_nmos w=2.6u   l=2u    ng=2  as=0.884p ad=0.884p ps=6.56u  pd=6.56u  ; as xms1

* reference minus replica current
xmsd   sp    sp    vdd   vdd   sg13_lv_pmos w=2u     l=2u    ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u  ; pmos 2 20 --vds 0.3: 0.11 uA/um
xmsm   sd    sp    vdd   vdd   sg13_lv_pmos w=2u     l=2u    ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u  ; as xmsd
* The reference finger is narrowed to 1.2 um so that it sits just below the
* replica's full current (its VDS is 0.9 V), and the shifted tail is off once
* the direct pair conducts.
xmsr   sd    ibias srs   vss   sg13_lv_nmos w=1.2u   l=4u    ng=1  as=0.408p ad=0.408p ps=3.08u  pd=3.08u  ; nmos 4 20 --vds 0.2
xmsx   sd    sd    vdd   vdd   sg13_lv_pmos w=2u     l=2u    ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u  ; as xmsd
xmsy   sg    sd    vdd   vdd   sg13_lv_pmos w=2u     l=2u    ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u  ; as xmsd
xmsg   sg    sg    vss   vss   sg13_lv_nmos w=1.4u   l=4u    ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; unit finger, mirrored four times to xm6

* ------------------------------------------------------------------------------
* Folded-cascode summing stage
* ------------------------------------------------------------------------------
xmf1   fd    pb    vdd   vdd   sg13_lv_pmos w=18.8u  l=4u    ng=16 as=6.392p ad=6.392p ps=48.48u pd=48.48u ; 16 PMOS fingers, 1.0 uA, weak inversion at long L
xmf2   fo    pb    vdd   vdd   sg13_lv_pmos w=18.8u  l=4u    ng=16 as=6.392p ad=6.392p ps=48.48u pd=48.48u ; as xmf1
xmc1   c1    pc    fd    vdd   sg13_lv_pmos w=8u     l=1u    ng=4  as=2.72p  ad=2.72p  ps=18.72u pd=18.72u ; pmos 1 25 --vds 0.2: 0.077 uA/um, VDSsat near its floor
xmc2   c2    pc    fo    vdd   sg13_lv_pmos w=8u     l=1u    ng=4  as=2.72p  ad=2.72p  ps=18.72u pd=18.72u ; as xmc1
xmnc1  c1    ncas  y1    vss   sg13_lv_nmos w=2u     l=1u    ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u  ; nmos 1 24 --vds 0.2: 0.30 uA/um
xmnc2  c2    ncas  y2    vss   sg13_lv_nmos w=2u     l=1u    ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u  ; as xmnc1
xmn1   y1    mg    vss   vss   sg13_lv_nmos w=0.5u   l=8u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; nmos 8 8 --vds 0.3, four times the area of 0.25/4 for offset
xmn2   y2    mg    vss   vss   sg13_lv_nmos w=0.5u   l=8u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; as xmn1

* The mirror gates sit one follower below c1. At ff_hot the mirror threshold
* is near 0.1 V, which leaves no room for both the input cascode and the
* mirror to saturate when the gates are tied straight to c1.
xmlf   lfd   c1    mg    vss   sg13_lv_nmos w=8u     l=1u    ng=4  as=2.72p  ad=2.72p  ps=18.72u pd=18.72u ; nmos 1 30 --vds 0.6: 0.050 uA/um, small shift in deep weak inversion
xmlk   mg    ibias vss   vss   sg13_lv_nmos w=1.4u   l=4u    ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; unit finger
xmlk2  mg    ibias vss   vss   sg13_lv_nmos w=1.4u   l=4u    ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; second finger, mirror pole near 18 times the unity-gain frequency

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
* xmo runs at L 0.5 um so that its VDSsat stays under 0.15 V at the top of the
* swing while its VSG still covers the fold source and cascode at ff_hot.
xmo    out   c2    vdd   vdd   sg13_lv_pmos w=8u     l=0.5u  ng=4  as=2.72p  ad=2.72p  ps=18.72u pd=18.72u ; pmos 0.5 20 --vds 0.2: 0.36 uA/um at 2.8 uA
xml    out   ibias vss   vss   sg13_lv_nmos w=16.8u  l=4u    ng=12 as=5.712p ad=5.712p ps=41.76u pd=41.76u ; 12 unit fingers, 2.9 uA in weak inversion
xcc    c2    cz    cap_cmim w=31u l=31u                                                                  ; about 1.45 pF, unity gain near 1.5 MHz at tt
xrz    cz    out   vss   rppd w=0.5u l=100u b=0                                                          ; 52 kOhm, zero near the output pole

* ------------------------------------------------------------------------------
* Standby
* ------------------------------------------------------------------------------
* stby high cuts every branch. Long lv PMOS at zero VSG leak about 2 pA/um at
* tt, so the paths through the fold sources, shifter sources and output stage
* are left to them. Each branch whose only off device would be an lv NMOS gets
* a thick-oxide switch instead, because an lv NMOS at zero VGS leaks 0.2 nA/um
* at tt and 5 nA/um at ff_hot. Every device that is on in standby is thick
* oxide too: an lv gate at VDD leaks 0.5 nA/um2 at tt and 5 nA/um2 at ff_hot.

* control inverters
xsi1n  stby_n stby   vss  vss   sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; least hv size
xsi1p  stby_n stby   vdd  vdd   sg13_hv_pmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; least hv size
* The output pull-down waits for the slow rise of stby_d, so c2 is at VDD and
* the output PMOS off before the output is pulled to ground.
xsi2n  stby_d stby_n vss  vss   sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; least hv size
xsi2p  stby_d stby_n vdd  vdd   sg13_hv_pmos w=0.3u   l=4u    ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; weak pull-up, delays the output pull-down

* branch switches, 13 to 24 kOhm at ss, a few mV at their branch currents
xss1   pb     stby_n pbx  vss   sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; pb branch
xss2   pc     stby_n pcx  vss   sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; pc branch
* The switch branches are cut at their sources, because a thick-oxide switch
* in the replica's drain holds it below VDD - 0.7 V and starves it at high
* common mode. Widths follow xmst and xmsr, so both drop the same 1 mV.
xss3   srs    stby_n vss  vss   sg13_hv_nmos w=1.2u   l=0.45u ng=1  as=0.408p ad=0.408p ps=3.08u  pd=3.08u  ; switch reference branch
xss4   sts    stby_n vss  vss   sg13_hv_nmos w=1.4u   l=0.45u ng=1  as=0.476p ad=0.476p ps=3.48u  pd=3.48u  ; switch replica branch
xss5   lfd    stby   vdd  vdd   sg13_hv_pmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; mirror-gate follower's drain

* node pulls
xspi   ibias  stby   vss  vss   sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; bias gates to ground
xspn   ncas   stby   vss  vss   sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; cascode gates to ground
xsp1   c1     stby   vss  vss   sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; mirror follower off
xspm   mg     stby   vss  vss   sg13_hv_nmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; mirror gates to ground
xspb   pb     stby_n vdd  vdd   sg13_hv_pmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; PMOS sources off
xspc   pc     stby_n vdd  vdd   sg13_hv_pmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; PMOS cascodes and clamps off
xspd   sd     stby_n vdd  vdd   sg13_hv_pmos w=0.3u   l=0.45u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; switch mirrors off
xsp2   c2     stby_n vdd  vdd   sg13_hv_pmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; output PMOS off, holds c2 against the Miller capacitor
xspo   out    stby_d vss  vss   sg13_hv_nmos w=0.3u   l=2u    ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; output to ground over a few hundred ns, after c2

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* One at each end of every matched row of the layout, all terminals on the rail
* bias row
xdbias_left        vss vss vss vss sg13_lv_nmos w=1.4u l=4u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xdbias_right       vss vss vss vss sg13_lv_nmos w=1.4u l=4u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* input pair row
xdpair_left        vss vss vss vss sg13_lv_nmos w=1.3u l=2u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xdpair_right       vss vss vss vss sg13_lv_nmos w=1.3u l=2u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
* mirror
xdmirror_left      vss vss vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdmirror_right     vss vss vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror cascodes
xdmcas_left        vss vss vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdmcas_right       vss vss vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* fold sources
xdfold_left        vdd vdd vdd vdd sg13_lv_pmos w=1.175u l=4u ng=1 as=0.3995p ad=0.3995p ps=3.03u pd=3.03u
xdfold_right       vdd vdd vdd vdd sg13_lv_pmos w=1.175u l=4u ng=1 as=0.3995p ad=0.3995p ps=3.03u pd=3.03u
* bias PMOS
xdpbias_left       vdd vdd vdd vdd sg13_lv_pmos w=1.175u l=4u ng=1 as=0.3995p ad=0.3995p ps=3.03u pd=3.03u
xdpbias_right      vdd vdd vdd vdd sg13_lv_pmos w=1.175u l=4u ng=1 as=0.3995p ad=0.3995p ps=3.03u pd=3.03u
* shifter sources
xdshift_left       vdd vdd vdd vdd sg13_lv_pmos w=1.175u l=4u ng=1 as=0.3995p ad=0.3995p ps=3.03u pd=3.03u
xdshift_right      vdd vdd vdd vdd sg13_lv_pmos w=1.175u l=4u ng=1 as=0.3995p ad=0.3995p ps=3.03u pd=3.03u
* fold cascodes
xdpcas_left        vdd vdd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpcas_right       vdd vdd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* switch mirrors
xdsense_left       vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdsense_right      vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output
xdout_left         vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdout_right        vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
