* ==============================================================================
* cells_no_length.spice   MOS device without its length
* ==============================================================================

.subckt no_length a b vss
xmn a b vss vss sg13_lv_nmos w=1u ng=1
.ends no_length
