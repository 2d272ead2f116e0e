* ==============================================================================
* colsource.spice   column line current sink, 1:4 mirror
* ==============================================================================

.subckt colsource col ibias stby vdd vss

* reference diode
* gm/ID 22 at 250 nA, tt (lookup nmos 8 22 gives W 4.0 um), so the
* saturation voltage stays near 0.11 V and the column can fall to 0.15 V.
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+     as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output, four unit devices
* L of 8 um raises gm/gds from 39 to 48, yet the output still rises about
* 0.5 uA/V, so it carries 1.2 to 1.35 uA at the reset level and 1.0 uA near
* a column of 0.23 V.
xmout1 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout2 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout3 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout4 col ibias vss vss sg13_lv_nmos w=4u l=8u ng=1
+      as=1.36p ad=1.36p ps=8.68u pd=8.68u

* standby
* The bench's reference stops and the mirror gate and the column go to
* ground. Both pulls are thick oxide, which has no gate leakage while on.
xmoff ibias stby vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcol col   stby vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends colsource
