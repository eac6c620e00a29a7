* The bench clocks of the lane deck through 100 Ohm begin at mid-rail, so that the ac
* coupling starts settled. From 46 ps on they equal the lane's PULSE sources exactly.
Vip cip 0 ac 1 PWL(0 {vdd/2} 15p {vdd} 62.5p {vdd} 77.5p 0 125p 0 140p {vdd}) r=15p
Vin cin 0 PWL(0 {vdd/2} 15p 0 62.5p 0 77.5p {vdd} 125p {vdd} 140p 0) r=15p
Vqp cqp 0 PWL(0 {vdd/2} 15p 0 31.25p 0 46.25p {vdd} 93.75p {vdd} 108.75p 0 156.25p 0 171.25p {vdd}) r=46.25p
Vqn cqn 0 PWL(0 {vdd/2} 15p {vdd} 31.25p {vdd} 46.25p 0 93.75p 0 108.75p {vdd} 156.25p {vdd} 171.25p 0) r=46.25p
Rip cip ip 100
Rin cin in 100
Rqp cqp qp 100
Rqn cqn qn 100
