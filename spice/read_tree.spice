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
c1_0 s1_0 vss {read_wire_1}
c1_1 s1_1 vss {read_wire_1}
c1_2 s1_2 vss {read_wire_1}
c1_3 s1_3 vss {read_wire_1}
c1_4 s1_4 vss {read_wire_1}
c1_5 s1_5 vss {read_wire_1}
c1_6 s1_6 vss {read_wire_1}
c1_7 s1_7 vss {read_wire_1}
c2_0 s2_0 vss {read_wire_2}
c2_1 s2_1 vss {read_wire_2}
c2_2 s2_2 vss {read_wire_2}
c2_3 s2_3 vss {read_wire_2}
c3_0 s3_0 vss {read_wire_3}
c3_1 s3_1 vss {read_wire_3}
c4 s4 vss {read_wire_4}
cq_l16 q_l16 vss {read_wire_parity}
c5 s5 vss {read_wire_5}
.ends

* wire of each level, of the parity column's latch output and of the last level beside the gate
.param read_wire_1=4f read_wire_2=8f read_wire_3=16f read_wire_4=32f read_wire_parity=35f read_wire_5=4f

* The path from Q_L0 alone, for a bench whose other sixteen inputs are held low: one gate a level
* with that level's wire and the READY gate, the side inputs tied low, so the gates that would only
* hold a 0 are left out.
.subckt read_tree_path q_l0 ready perr vddp vdd vss
x1 q_l0 vss s1 vddp vss xor2
x2 s1 vss s2 vddp vss xor2
x3 s2 vss s3 vddp vss xor2
x4 s3 vss s4 vddp vss xor2
x5 s4 vss s5 vddp vss xor2
xout s5 ready perr vdd vss ready_gate
c1 s1 vss {read_wire_1}
c2 s2 vss {read_wire_2}
c3 s3 vss {read_wire_3}
c4 s4 vss {read_wire_4}
c5 s5 vss {read_wire_5}
.ends
