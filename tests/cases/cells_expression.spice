* ==============================================================================
* cells_expression.spice   MOS width given as an expression
* ==============================================================================

.subckt expression a b vss
xmn a b vss vss sg13_lv_nmos w={2*wunit} l=0.5u ng=1
.ends expression
