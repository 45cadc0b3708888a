* ----------------------------------------------------------------------------
* mcml_buf.cdl   MCML buffer, Y = A, 30 uA tail
* ----------------------------------------------------------------------------

.SUBCKT mcml_buf A A_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B

* tail, three 10 uA units
MT tail VBN VSS VSS sg13_lv_nmos m=1 w=5.4u l=1u ng=6

* switching pair
MA Y_N A tail VSS sg13_lv_nmos m=1 w=3.6u l=0.13u ng=4
MB Y A_N tail VSS sg13_lv_nmos m=1 w=3.6u l=0.13u ng=4

* symmetric loads, three units per side
MLY Y VBP VDD VDD sg13_lv_pmos m=1 w=2.73u l=0.5u ng=3
MDY Y Y VDD VDD sg13_lv_pmos m=1 w=2.73u l=0.5u ng=3
MLN Y_N VBP VDD VDD sg13_lv_pmos m=1 w=2.73u l=0.5u ng=3
MDN Y_N Y_N VDD VDD sg13_lv_pmos m=1 w=2.73u l=0.5u ng=3
.ENDS
