* the data pins enter at their own columns, one bit pitch (20.3 um) apart, so each level's wire doubles;
* metal 2 at about 0.2 fF/um
.subckt write_tree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 p vddp vss

* pairs of neighbouring bits
x1_0 d0 d1 s1_0 vddp vss xor2
x1_1 d2 d3 s1_1 vddp vss xor2
x1_2 d4 d5 s1_2 vddp vss xor2
x1_3 d6 d7 s1_3 vddp vss xor2
x1_4 d8 d9 s1_4 vddp vss xor2
x1_5 d10 d11 s1_5 vddp vss xor2
x1_6 d12 d13 s1_6 vddp vss xor2
x1_7 d14 d15 s1_7 vddp vss xor2

x2_0 s1_0 s1_1 s2_0 vddp vss xor2
x2_1 s1_2 s1_3 s2_1 vddp vss xor2
x2_2 s1_4 s1_5 s2_2 vddp vss xor2
x2_3 s1_6 s1_7 s2_3 vddp vss xor2

x3_0 s2_0 s2_1 s3_0 vddp vss xor2
x3_1 s2_2 s2_3 s3_1 vddp vss xor2

* the root sits mid-array, and its output runs on to the parity column's write driver
x4 s3_0 s3_1 p vddp vss xor2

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
cp p vss 35f
.ends
