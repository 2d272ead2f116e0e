* ==============================================================================
* column.spice   two-pixel bench column with buffer and CDS samples
* ==============================================================================

.subckt column pd0 pd1 sel0_n sel1_n prst0_n prst1_n shs shr ibias_col ibias_buf
+ col buf hold_sig hold_rst stby vdd vss

* ------------------------------------------------------------------------------
* Pixels and photodiodes
* ------------------------------------------------------------------------------

* The kit's p+ diode of 4 by 4 um stands in for the junction, large enough
* that the reset kick and the reset switch's leakage move it little. The n+
* diode is avoided because a soft-breakdown term leaks tens of pA/um2 and
* stalls the supply ramp at hot corners.
xdpd0 vss pd0 dpantenna w=4u l=4u
xdpd1 vss pd1 dpantenna w=4u l=4u
xpix0 pd0 col sel0_n prst0_n vdd vss pixel3t
xpix1 pd1 col sel1_n prst1_n vdd vss pixel3t

* ------------------------------------------------------------------------------
* Column line
* ------------------------------------------------------------------------------

* lumped line of the specification
cline col vss 1p
xsource col ibias_col stby vdd vss colsource

* ------------------------------------------------------------------------------
* Buffer and samples
* ------------------------------------------------------------------------------

xbuffer col buf buf ibias_buf stby vdd vss rrbuf
* estimated wire load, buffer to both switches
cwire buf vss 20f
xsignal buf hold_sig shs vdd vss sample
xreset buf hold_rst shr vdd vss sample

.ends column
