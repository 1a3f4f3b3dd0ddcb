.subckt coil P N VSS

* SERIES BRANCH
L1 P series 2n $ 2 nH differential spiral
R1 series N 4.67 $ metal loss, sets Q = 10 at 4 GHz with the shunt branches

* SHUNT BRANCHES
C1 P oxide_p 30f $ oxide under each half of the spiral
R2 oxide_p VSS 400 $ substrate resistance below the oxide
C2 N oxide_n 30f $ oxide under each half of the spiral
R3 oxide_n VSS 400 $ substrate resistance below the oxide

.ends coil
