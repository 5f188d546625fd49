* Receiver bench fixture: supply, trims, ITEST, RF source and IF loads

.include spice/umara_rx.spice

Vsup vdd 0 {vdd}

* trim codes, nominal TRIM_BIAS 8 and AUX 4 unless a bench sets the fused ones
.param trim_code=8 aux_code=4
Vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vaux0 aux0 0 {vdd*(floor(aux_code/1)-2*floor(aux_code/2))}
Vaux1 aux1 0 {vdd*(floor(aux_code/2)-2*floor(aux_code/4))}
Vaux2 aux2 0 {vdd*(floor(aux_code/4)-2*floor(aux_code/8))}

* tester holds ITEST at 0.6 V
Vitest itest 0 0.6

* 50 ohm source, external DC block, pad
.param cblock=100p source_dtemp=0
Rsource src rfsrc 50 dtemp={source_dtemp}
Cblock rfsrc pad {cblock}
Cpad pad 0 0.3p

* next stage: 1 pF per pin, 20 kohm per pair
Cifip ifip 0 1p
Cifin ifin 0 1p
Cifqp ifqp 0 1p
Cifqn ifqn 0 1p
Rifi ifip ifin 20k
Rifq ifqp ifqn 20k

Xrx pad loip loin loqp loqn ifip ifin ifqp ifqn trim0 trim1 trim2 trim3 aux0 aux1 aux2
+ itest bias_en core_en vdd 0 umara_rx
