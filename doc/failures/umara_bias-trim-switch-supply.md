# Trim switches moved the bias current with VDD

The first trim used bit switches of 64 um down to 8 um, about 10 ohm per resistor unit. Their gates sit at the TRIM
level, which is VDD, so their on-resistance follows the supply. At code 8 that alone moved ITEST by 0.7% from
1.08 V to 1.32 V, and the whole reference moved 1.55% against the 1% allowed.
We widened the switches four times (256 um for bit 0, scaled down with the segment), which brought the total
to 0.8%. Each bit switch stays scaled with its segment, so the code steps remain equal.
