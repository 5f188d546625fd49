# VCMREF railed at ss_hot with a short switch replica

VCMREF is the rppd copy of V(RFIN) plus an NMOS with its gate at VDD. With that NMOS at L 0.13 um, and the
bias current following the constant-gm law (1.3 times at 105 C), the replica's source rose to 0.6 V at 1.08 V,
where a 0.13 um NMOS (threshold 0.45 V at 105 C, plus body effect) no longer carries 16 uA. VCMREF then went to
the supply and the CMFB would have pushed VL into VDD. We made the replica 8 um by 1 um (threshold 0.22 V there),
so its drop stays at 13 to 73 mV, and scaled the resistor so VCMREF is 0.50 V at tt.
The PMOS mirrors had the same kind of fault: at 6 uA/um and L 1 um they sat in strong inversion and left the
tail and the replica 10 to 20 % short of current at 0.25 V of headroom; they now run at 1.6 uA/um.
