* the latch outputs leave their columns one bit pitch (20.3 um) apart, so each level's wire doubles;
* metal 2 at about 0.2 fF/um
.subckt read_tree q_l0 q_l1 q_l2 q_l3 q_l4 q_l5 q_l6 q_l7 q_l8 q_l9 q_l10 q_l11 q_l12 q_l13 q_l14 q_l15
+ q_l16 ready perr vddp vdd vss

* pairs of neighbouring bits
x1_0 q_l0 q_l1 s1_0 vddp vss xor2
x1_1 q_l2 q_l3 s1_1 vddp vss xor2
x1_2 q_l4 q_l5 s1_2 vddp vss xor2
x1_3 q_l6 q_l7 s1_3 vddp vss xor2
x1_4 q_l8 q_l9 s1_4 vddp vss xor2
x1_5 q_l10 q_l11 s1_5 vddp vss xor2
x1_6 q_l12 q_l13 s1_6 vddp vss xor2
x1_7 q_l14 q_l15 s1_7 vddp vss xor2

x2_0 s1_0 s1_1 s2_0 vddp vss xor2
x2_1 s1_2 s1_3 s2_1 vddp vss xor2
x2_2 s1_4 s1_5 s2_2 vddp vss xor2
x2_3 s1_6 s1_7 s2_3 vddp vss xor2

x3_0 s2_0 s2_1 s3_0 vddp vss xor2
x3_1 s2_2 s2_3 s3_1 vddp vss xor2

x4 s3_0 s3_1 s4 vddp vss xor2

* the parity column's bit joins last, mid-array, beside the output gate
x5 s4 q_l16 s5 vddp vss xor2
xout s5 ready perr vdd vss ready_gate

* wire
c1_0 s1_0 vss 4f
c1_1 s1_1 vss 4f
c1_2 s1_2 vss 4f
c1_3 s1_3 vss 4f
c1_4 s1_4 vss 4f
c1_5 s1_5 vss 4f
c1_6 s1_6 vss 4f
c1_7 s1_7 vss 4f
c2_0 s2_0 vss 8f
c2_1 s2_1 vss 8f
c2_2 s2_2 vss 8f
c2_3 s2_3 vss 8f
c3_0 s3_0 vss 16f
c3_1 s3_1 vss 16f
c4 s4 vss 32f
cq_l16 q_l16 vss 35f
c5 s5 vss 4f
.ends
