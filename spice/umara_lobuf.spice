* umara_lobuf: gated LO buffers into the quad switch gates
.subckt umara_lobuf LOIP LOIN LOQP LOQN GIP GIN GQP GQN EN VDD VSS

* Every device is drawn in 2 um fingers. A single wide finger is far slower in
* the kit model: a 48 um PMOS into 175 fF rose in 76 ps, against 31 ps in 4 um fingers.

* phase IP
XMLNIP N1IP LOIP NSIP VSS sg13_lv_nmos w=24u l=0.13u ng=12   ; NAND with EN; the XMLNIP to XMLPIP ratio sets the duty, 21 to 25 % over the corners
XMENIP NSIP EN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48     ; 4 x XMLNIP so the stack costs little at 1.08 V; EN is static
XMLPIP N1IP LOIP VDD VDD sg13_lv_pmos w=76u l=0.13u ng=38   ; LO input 130 fF at 2.4 GHz, 13 ps behind the 100 ohm source
XMEPIP N1IP EN VDD VDD sg13_lv_pmos w=1u l=0.13u            ; holds the output low with EN low, never switches with LO
XMONIP GIP N1IP VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12     ; output, 253 fF of switch gates and wire, 38 ps edges at tt
XMOPIP GIP N1IP VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32    ; 2.7 x XMONIP, equal edges at tt; its leakage sets ipd

* phase IN
XMLNIN N1IN LOIN NSIN VSS sg13_lv_nmos w=24u l=0.13u ng=12   ; as phase IP
XMENIN NSIN EN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48
XMLPIN N1IN LOIN VDD VDD sg13_lv_pmos w=76u l=0.13u ng=38
XMEPIN N1IN EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMONIN GIN N1IN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMOPIN GIN N1IN VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32

* phase QP
XMLNQP N1QP LOQP NSQP VSS sg13_lv_nmos w=24u l=0.13u ng=12   ; as phase IP
XMENQP NSQP EN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48
XMLPQP N1QP LOQP VDD VDD sg13_lv_pmos w=76u l=0.13u ng=38
XMEPQP N1QP EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMONQP GQP N1QP VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMOPQP GQP N1QP VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32

* phase QN
XMLNQN N1QN LOQN NSQN VSS sg13_lv_nmos w=24u l=0.13u ng=12   ; as phase IP
XMENQN NSQN EN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48
XMLPQN N1QN LOQN VDD VDD sg13_lv_pmos w=76u l=0.13u ng=38
XMEPQN N1QN EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMONQN GQN N1QN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMOPQN GQN N1QN VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32

.ends umara_lobuf
