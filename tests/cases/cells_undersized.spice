* ==============================================================================
* cells_undersized.spice   MOS devices under the kit's least W or L
* ==============================================================================

.subckt undersized a b vdd vss
* thin finger of a wide device
xmnarrow  a  b  vss vss sg13_lv_nmos w=0.2u  l=1u    ng=2
* short thin-oxide PMOS
xmshort   a  b  vdd vdd sg13_lv_pmos w=1u    l=0.12u ng=1
* thin-oxide width on thick oxide
xmreset   a  b  vdd vdd sg13_hv_pmos w=0.15u l=2u    ng=1
+         as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thin-oxide length on thick oxide
xmhvshort a  b  vss vss sg13_hv_nmos w=1u    l=0.4u  ng=1
* drawable, for contrast
xmgood    a  b  vss vss sg13_lv_nmos w=1u    l=0.5u  ng=1
.ends undersized
