* triode_res: one MOSFET-C resistor of ten parallel units
.subckt triode_res a b mid vt g6 g7 g8 g9 g10
* Every unit is two identical cells in series, their centres joined at mid.
* The resistor sits in a p-well pocket of its own inside deep n-well, and its
* body is tied to mid, so the body follows the resistor's own common mode.
* Against a body held at vcm this cuts the third-order term of a balanced pair
* from 0.157 to 0.058 per V2 at vtune 1.30 V. Cell W/L = 1.4/0.75: 15 kohm per
* unit at vtune near 1.30 V.

* UNITS 1 TO 5, ALWAYS ON
xa1 a vt mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb1 mid vt b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa2 a vt mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb2 mid vt b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa3 a vt mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb3 mid vt b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa4 a vt mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb4 mid vt b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa5 a vt mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb5 mid vt b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38

* UNITS 6 TO 10, SWITCHED BY CHANNEL
xa6 a g6 mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb6 mid g6 b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa7 a g7 mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb7 mid g7 b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa8 a g8 mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb8 mid g8 b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa9 a g9 mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb9 mid g9 b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xa10 a g10 mid mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
xb10 mid g10 b mid sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.75 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends triode_res
