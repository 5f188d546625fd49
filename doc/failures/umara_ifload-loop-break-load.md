# CMFB loop break read 4 degrees high

A plain L-C break at the OTA output leaves the OTA driving nothing but the inductor, while in the loop it drives
the feedback PMOS gate (about 115 fF plus Miller capacitance from VL). At ff_hot this read 59.4 degrees where a
two-injection measurement of the unbroken loop gave 55.2. Loading the OTA with the gate's own capacitance from
the operating point still left the Miller part out. The cmfb bench now hangs a copy of the feedback PMOS on the
OTA output, with its drain following VL through a unity-gain source, and agrees with the two-injection result
within 1.5 degrees at tt and ff_hot.
That agreement did not last. Later the copy read 35 to 60 degrees more than double injection at the gate,
because its gate swings with the OTA output while its drain follows the VL that the injected voltage sets, so its
Miller current is not the real gate's (cmfb-lo-low-phase-margin.md). The cmfb bench now injects at the gate.
