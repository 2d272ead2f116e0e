* ==============================================================================
* sample.spice   transmission-gate sample switch and hold capacitor
* ==============================================================================

.subckt sample in hold ctl vdd vss

* complement
xminvn ctl_n ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+      as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvp ctl_n ctl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
+      as=0.204p ad=0.204p ps=1.88u pd=1.88u

* transmission gate
* L of 0.5 um lowers VTH at ss_cold to 0.36 V (nmos) and 0.42 V (pmos), from
* 0.52 V at 0.13 um (lookup at gm/ID 15), so both devices conduct at mid-supply.
* Gate area of 0.5 um2 on the NMOS keeps the signal-dependent injection low.
* The PMOS is 3 um wide because under light the column falls through both
* samples and the hold lags it by its time constant. At 1 um the gate's
* resistance at the reset sample's level (19 kohm at 0.6 V, ss_cold)
* exceeded its resistance at the signal sample's (5 kohm at 0.4 V) enough to
* add 0.3 % of CDS gain. At 3 um it is 12 kohm at 0.6 V.
xmswn in ctl   hold vss sg13_lv_nmos w=1u l=0.5u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmswp in ctl_n hold vdd sg13_lv_pmos w=3u l=0.5u ng=1
+     as=1.02p ad=1.02p ps=6.68u pd=6.68u

* hold capacitor, 2.0 pF at typical
xchold hold vss cap_cmim w=36.5u l=36.5u

.ends sample
