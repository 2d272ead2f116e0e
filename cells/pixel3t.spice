* ==============================================================================
* pixel3t.spice   3T pixel with hard reset and drain select
* ==============================================================================

.subckt pixel3t pd col sel_n rst_n vdd vss

* hard reset
* A thick-oxide device is used because an sg13_lv_pmos 0.13 to 1 um long
* leaks 25 to 340 pA into pd at ff_hot, as much as the photocurrent. At the
* kit's least thick-oxide width of 0.3 um, 2 um of length sets W/L so that its
* leakage into pd at ff_hot about balances the photodiode's own near the
* bottom of the swing. The reset kick is then about 65 mV at tt.
xmrst pd rst_n vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u

* row select in the follower's drain
* The select switch carries no signal, so the column follows the follower alone
* at both samples and CDS cancels its threshold. It drops 8.5 mV at 1.26 uA at
* tt, and L of 0.5 um keeps its off leakage into an unselected follower low.
xmsel drain sel_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u

* source follower
* gm/ID 22 at 1 uA, ss_cold (lookup nmos 0.5 20 --corner ss_cold gives W 0.66 um).
* L of 0.5 um holds VTH near 0.36 V at ss_cold, so VGS is 0.46 V with body
* effect and the reset level stays near 0.65 V at 1.08 V.
xmsf drain pd col vss sg13_lv_nmos w=1u l=0.5u ng=1
+    as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pixel3t
