* timing_slice, extracted by Magic
.subckt timing_slice a b
.ends
