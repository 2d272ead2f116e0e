* ==============================================================================
* resetdriver.spice   pixel reset line shifter with a slow release
* ==============================================================================

.subckt resetdriver in out vddl vdd vss

* input complement on the logic supply
xminn in_n in vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminp in_n in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
+     as=0.204p ad=0.204p ps=1.88u pd=1.88u

* cross-coupled shifter, as in rowdriver
xmdn1 left  in   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn2 right in_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmup1 left  right vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmup2 right left  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u

* line driver
* The pull-up is starved so that the reset switches turn off over tens of ns.
* Their channel charge then drains to VDD instead of kicking the photodiode
* above it, where the switch's drain junction leaks forward. The pull-down
* stays strong, so the reset starts at once.
xmon  out left vss vss sg13_lv_nmos w=1u    l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmop  out left vdd vdd sg13_lv_pmos w=0.15u l=3u    ng=1
+     as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends resetdriver
