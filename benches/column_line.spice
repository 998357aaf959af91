.subckt line near far
r1 near n1 75
c1 n1 0 200f
r2 n1 n2 75
c2 n2 0 200f
r3 n2 n3 75
c3 n3 0 200f
r4 n3 n4 75
c4 n4 0 200f
r5 n4 n5 75
c5 n5 0 200f
r6 n5 n6 75
c6 n6 0 200f
r7 n6 n7 75
c7 n7 0 200f
r8 n7 n8 75
c8 n8 0 200f
r9 n8 n9 75
c9 n9 0 200f
r10 n9 far 75
c10 far 0 200f
.ends
