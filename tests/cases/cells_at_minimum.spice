* ==============================================================================
* cells_at_minimum.spice   every MOS type exactly at the kit's least W and L
* ==============================================================================

.subckt at_minimum a b vdd vss
xmn   a  b  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp   a  b  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2
+     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhn  a  b  vss vss sg13_hv_nmos w=0.3u  l=0.45u ; one finger by default
xmhp  a  b  vdd vdd sg13_hv_pmos w=0.9u  l=0.4u  ng=3
.ends at_minimum
