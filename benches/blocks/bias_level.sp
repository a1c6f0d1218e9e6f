* clamp bias level testbench
* ----------------------------------------------------------------------------
* bias_level.sp : settled clamp bias level at one corner
* ----------------------------------------------------------------------------

.include corner.spice
.include ml_bias.spice

vdd vdd 0 {vdd}
xbias vb vdd 0 ml_bias

* The chain has no DC load, so its operating point is the level that vb
* settles to in a transient. Benches without mismatch start vb there.
.control
op
let vb_level = v(vb)
echo "vb_level = $&vb_level"
.endc

.end
