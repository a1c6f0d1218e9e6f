* model bias: settled clamp bias level at one corner
* ----------------------------------------------------------------------------
* bias.sp : clamp bias level that the sweep and search decks start from
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
xbias vb vdd 0 ml_bias

* The chain has no DC load, so its operating point is the level that vb
* settles to in a transient.
.control
op
let vb_level = v(vb)
echo "vb_level = $&vb_level"
echo ".param vb_start=$&vb_level" > vb.spice
.endc

.end
