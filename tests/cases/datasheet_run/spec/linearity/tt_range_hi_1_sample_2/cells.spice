.subckt cs_array a b
.ends
