.subckt div_buffer vdd vss div div_out

* DIVIDER OUTPUT PIN
* The detector samples div, so the pin loads it with one small gate.
Nin_p div_mid div vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; 5 fins on div, under an INVx1's 6
Nin_n div_mid div vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; wider P evens the two delays, so the pulse keeps its width
Nout_p div_out div_mid vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} ; about 31 ps 20-80% at the logic through 50 um of M4, tt
Nout_n div_out div_mid vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} ; larger buys little, the wire's own RC sets most of the edge
Cw_div_mid div_mid vss {wire_ff*wire_scale*1f}
.ends div_buffer
