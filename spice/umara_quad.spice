* umara_quad: I and Q double-balanced NMOS switching quads
.subckt umara_quad XCG XCS GIP GIN GQP GQN IFIP IFIN IFQP IFQN VSS

* Switches are 0.18 um long. The kit's reverse short-channel effect gives them a lower
* threshold than at 0.13 um, which at 1.08 V buys more on-time from the LO pulses than the
* extra gate charge costs. The CS side is three times the CG side: XCS swings against
* the CS transconductance, so a lower R_on there keeps the Miller capacitance of the CS
* gates off RFIN. Each phase drives one of each and each IF node sees one of each, so the
* quads stay balanced. Each LO phase sees 192 um of gate.

* I quad
XMIP1 XCG GIP IFIP VSS sg13_lv_nmos w=48u l=0.18u ng=12 $ CG side, R_on 56 ohm at tt and 104 ohm at ss_cold (gm_port)
XMIP2 XCS GIP IFIN VSS sg13_lv_nmos w=144u l=0.18u ng=36 $ CS side, R_on 19 ohm at tt and 35 ohm at ss_cold; 192 um gave 1.3 dB less gain at ss_cold
XMIN1 XCG GIN IFIN VSS sg13_lv_nmos w=48u l=0.18u ng=12 $ same as XMIP1
XMIN2 XCS GIN IFIP VSS sg13_lv_nmos w=144u l=0.18u ng=36 $ same as XMIP2

* Q quad
XMQP1 XCG GQP IFQP VSS sg13_lv_nmos w=48u l=0.18u ng=12 $ same as XMIP1
XMQP2 XCS GQP IFQN VSS sg13_lv_nmos w=144u l=0.18u ng=36 $ same as XMIP2
XMQN1 XCG GQN IFQN VSS sg13_lv_nmos w=48u l=0.18u ng=12 $ same as XMIP1
XMQN2 XCS GQN IFQP VSS sg13_lv_nmos w=144u l=0.18u ng=36 $ same as XMIP2
.ends umara_quad
