* umara_rx: receiver top, wiring only

.subckt umara_rx RFIN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN
+ TRIM0 TRIM1 TRIM2 TRIM3 AUX0 AUX1 AUX2 ITEST BIAS_EN CORE_EN VDD VSS

xbias BIAS_EN TRIM0 TRIM1 TRIM2 TRIM3 IBCG IBCSN IBCSP IBCM ITEST VDD VSS umara_bias
xgm RFIN XCG XCS IBCG IBCSN IBCSP VCMREF AUX0 AUX1 AUX2 CORE_EN VDD VSS umara_gm
xquad XCG XCS GIP GIN GQP GQN IFIP IFIN IFQP IFQN VSS umara_quad
xifload IFIP IFIN IFQP IFQN IBCM VCMREF CORE_EN VDD VSS umara_ifload
xlobuf LOIP LOIN LOQP LOQN GIP GIN GQP GQN CORE_EN VDD VSS umara_lobuf

* Estimated wire loads until the layout exists. Routes are taken as 2 um Metal3
* (1 um Metal2 for the switch gates) at 0.09 fF/um to substrate from the kit's
* Magic extraction rules (area and fringe), plus half again for neighbours,
* so 0.13 fF/um. Lengths are our guesses for a compact floorplan, to be
* replaced by extraction: RFIN runs 150 um from the pad edge past R_B, M_CG
* and both C_C, XCG 120 um and XCS 150 um to the two quads, and each switch
* gate 100 um from its buffer.
Cwire_rfin RFIN VSS 20f
Cwire_xcg XCG VSS 16f
Cwire_xcs XCS VSS 20f
Cwire_gip GIP VSS 13f
Cwire_gin GIN VSS 13f
Cwire_gqp GQP VSS 13f
Cwire_gqn GQN VSS 13f

.ends umara_rx
