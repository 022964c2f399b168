* trim_ratio_body.sp: runs the fragment on outputs set by the including case
*
* The including case sets the six outputs as vectors in a .control block
* placed ahead of this file.

rload   a       0   1k
vload   a       0   0

.include ../../../benches/measure/trim_ratio.sp

.control
echo "half_ratio = $&half_ratio"
echo "carry_error = $&carry_error"
.endc
