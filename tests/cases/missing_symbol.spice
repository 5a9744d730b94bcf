.subckt slice_n OUT DUMP SW_OUT SW_DUMP VBN VSS
*  x2 -  steer_n  IS MISSING !!!!
x1 TAIL VBN VSS unit_n
.ends
