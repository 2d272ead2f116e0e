* ==============================================================================
* rowdriver.spice   row line level shifter and driver on VDD
* ==============================================================================

.subckt rowdriver in out vddl vdd vss

* input complement on the logic supply
xminn in_n in vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminp in_n in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
+     as=0.204p ad=0.204p ps=1.88u pd=1.88u

* cross-coupled shifter
* The pull-downs are wide enough to flip the 0.3 um PMOS latch with their gates
* at 1.08 V against 1.32 V on the latch, slow and cold.
xmdn1 left  in   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn2 right in_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmup1 left  right vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmup2 right left  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u

* line driver
* sized for a 50 fF row line with its pixel gates in a few ns
xmon  out left vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmop  out left vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+     as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends rowdriver
