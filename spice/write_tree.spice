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
c1_0 s1_0 vss {write_wire_1}
c1_1 s1_1 vss {write_wire_1}
c1_2 s1_2 vss {write_wire_1}
c1_3 s1_3 vss {write_wire_1}
c1_4 s1_4 vss {write_wire_1}
c1_5 s1_5 vss {write_wire_1}
c1_6 s1_6 vss {write_wire_1}
c1_7 s1_7 vss {write_wire_1}
c2_0 s2_0 vss {write_wire_2}
c2_1 s2_1 vss {write_wire_2}
c2_2 s2_2 vss {write_wire_2}
c2_3 s2_3 vss {write_wire_2}
c3_0 s3_0 vss {write_wire_3}
c3_1 s3_1 vss {write_wire_3}
cp p vss {write_wire_p}
.ends

* wire of each level, and of P across to the parity column
.param write_wire_1=4f write_wire_2=8f write_wire_3=16f write_wire_p=35f

* The path from D0 alone, for a bench whose other fifteen data pins are held low: one gate a level
* with that level's wire, the side inputs tied low, so the gates that would only hold a 0 are left out.
.subckt write_tree_path d0 p vddp vss
x1 d0 vss s1 vddp vss xor2
x2 s1 vss s2 vddp vss xor2
x3 s2 vss s3 vddp vss xor2
x4 s3 vss p vddp vss xor2
c1 s1 vss {write_wire_1}
c2 s2 vss {write_wire_2}
c3 s3 vss {write_wire_3}
cp p vss {write_wire_p}
.ends
