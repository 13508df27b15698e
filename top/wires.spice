* natdsm wire load estimates between blocks
.subckt wires x1p x1n x2p x2n dacp dacn bit bitb ib1 ib2 vss
Cwx1p x1p vss 10f
Cwx1n x1n vss 10f
Cwx2p x2p vss 10f
Cwx2n x2n vss 10f
Cwdacp dacp vss 15f
Cwdacn dacn vss 15f
Cwbit bit vss 10f
Cwbitb bitb vss 10f
Cwib1 ib1 vss 20f
Cwib2 ib2 vss 20f
.ends wires
