* umara_quad: I and Q double-balanced NMOS switching quads
.subckt umara_quad XCG XCS GIP GIN GQP GQN IFIP IFIN IFQP IFQN VSS

* The CS-side switches are four times the CG-side ones. XCS swings against the CS transconductance,
* so a low R_on there keeps the Miller capacitance of the CS gates off RFIN. XCG is fed by a current
* source, so its switches are kept small for less capacitance at XCG. Each phase drives one of each,
* and each IF node sees one of each, so the quads stay balanced. Each LO phase sees 240 um of gate.

* I quad
XMIP1 XCG GIP IFIP VSS sg13_lv_nmos w=48u l=0.13u ng=12 $ CG side, R_on 48 ohm at tt and 190 ohm at ss_hot in the GIP-high bench
XMIP2 XCS GIP IFIN VSS sg13_lv_nmos w=192u l=0.13u ng=48 $ CS side, R_on 28 ohm at tt and 96 ohm at ss_hot; 80 fF gate overlap per side
XMIN1 XCG GIN IFIN VSS sg13_lv_nmos w=48u l=0.13u ng=12 $ same as XMIP1
XMIN2 XCS GIN IFIP VSS sg13_lv_nmos w=192u l=0.13u ng=48 $ same as XMIP2

* Q quad
XMQP1 XCG GQP IFQP VSS sg13_lv_nmos w=48u l=0.13u ng=12 $ same as XMIP1
XMQP2 XCS GQP IFQN VSS sg13_lv_nmos w=192u l=0.13u ng=48 $ same as XMIP2
XMQN1 XCG GQN IFQN VSS sg13_lv_nmos w=48u l=0.13u ng=12 $ same as XMIP1
XMQN2 XCS GQN IFQP VSS sg13_lv_nmos w=192u l=0.13u ng=48 $ same as XMIP2
.ends umara_quad
