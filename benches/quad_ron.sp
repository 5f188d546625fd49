quad_ron: on-resistance of one CG-side and one CS-side switch of umara_quad

* GIP high turns on XMIP1 (XCG to IFIP) and XMIP2 (XCS to IFIN), every other gate is low
Xquad xcg xcs gip gin gqp gqn ifip ifin ifqp ifqn 0 umara_quad
Vgip gip 0 {vdd}
Vgin gin 0 0
Vgqp gqp 0 0
Vgqn gqn 0 0

* 2 mV across each switch, centred on 0.45 V
Vcg xcg 0 0.451
Vcs xcs 0 0.451
Vifip ifip 0 0.449
Vifin ifin 0 0.449
Vifqp ifqp 0 0.449
Vifqn ifqn 0 0.449

.control
set num_threads=1
op
let r_on_cg_ohm = -2e-3 / vcg#branch
let r_on_cs_ohm = -2e-3 / vcs#branch
echo "r_on_cg_ohm = $&r_on_cg_ohm"
echo "r_on_cs_ohm = $&r_on_cs_ohm"
.endc
.end
