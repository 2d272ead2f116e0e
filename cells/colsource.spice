* ==============================================================================
* colsource.spice   column line current sink, 1:4 mirror
* ==============================================================================

.subckt colsource col ibias vdd vss

* reference diode
* gm/ID 22 at 250 nA, tt (lookup nmos 4.0 22 gives W 2.2 um), so the
* saturation voltage stays near 0.11 V and the column can fall to 0.15 V.
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+     as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output, four unit devices
* gm/gds is only about 39 at L of 4 um, so the output carries 1.2 to 1.4 uA
* at the reset level and falls to 1.0 uA near a column of 0.25 V.
xmout1 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout2 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout3 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout4 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends colsource
