# Noise figure over mismatch missed once the fingers were merged

With the drawn blocks simulated finger by finger, noise_figure_mismatch was met: 4.32 to
4.495 dB over the 8 tt samples (CI runs of 441b70c and ff3c072). With their fingers merged
into one instance per device (layout/merge_fingers.py), the same row gave 4.30 to 4.76 dB,
4.697 dB in sample 2 and 4.757 dB in sample 3 (`signoff run signoff/umara.toml` on commit
ff9074f, and the same in the CI run of b40b0a3), while the nominal figures did not move:
4.382 dB at tt, 3.898 at ss_cold and 5.78 at ss_hot, as in the finger-by-finger runs. The
production trim chose AUX codes 2 and 1 in those two samples, and 3 to 5 in the other six.

## Cause

The kit's mismatch draws three numbers for each instance: a threshold shift whose spread
goes as 1/sqrt(m w l), and a width and a length shift of fixed spread (4 nm and 2 nm for
the lv devices), whatever the instance's size. Magic's netlist has an instance for every
finger, so the width and length draws of the 65 fingers of a CS device averaged out to a
spread 8 times smaller than the kit gives one instance. The merged netlist, like the
schematic, draws them once for each device. The spread of the 8 samples follows that: 0.46
dB merged, 0.18 dB finger by finger, and 0.52 dB on the schematic (4.01 to 4.53 dB, CI run
of d7aedd4, which missed the row as well). Which of the two readings is nearer to silicon
is not settled here: the kit applies its mismatch per instance, and nothing on this machine
says how it was fitted. The samples are new draws as well, so part of the change is the
draw itself; which device moves the noise figure in samples 2 and 3 was not traced.

## Status

Not fixed. The row is judged on the merged netlist, which draws as the schematic does, and
stands in `signoff/pending` with its figure. The nominal noise figure at tt has 0.12 dB to
the row, less than the spread the samples show.
