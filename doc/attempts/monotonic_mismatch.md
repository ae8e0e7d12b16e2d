# monotonic_mismatch

The row asks every one of 50 mismatch samples to rise in frequency at every code (model, 27 °C, 0.60 V,
at tt, slow and fast). 147 of the 150 runs do. Sample 36 steps down from code 31 to code 32 at every
corner: −0.36 % at tt, −0.23 % at slow and −0.37 % at fast (model_mc in the sign-off run, model with its
parameters from the extracted core).

## Analysis

At code 32 only b5 (32 units) conducts beside the base, at code 31 b0 to b4 (31 units). The nominal
carry therefore rises by one unit of 75, about 1.3 % of the current. In sample 36 at tt the currents
read alone on the base, in units of b0, are 1.00, 1.98, 3.97, 8.00 and 15.76 for b0 to b4 (30.71 in all)
and 30.38 for b5, so b5 falls 1.1 % short of b0 to b4 together.

With 3.6 % sigma for one unit (w=2, l=10), the sums of 31 and 32 units spread by about 0.65 % each, so
the carry's margin is about 3.5 sigma, and one sample in 50 below it is more than unit mismatch alone
predicts. The b5 group also runs its 32 units' current through one switch of w=1, l=0.5, as every group
does, and at slow the larger groups read up to 5 % below their unit count (the compression that the
model takes from code 63). Which of these sets sample 36 has not been separated.

## Attempts

None yet. The candidates are larger units (four times the area halves the sigma, and the array grows to
about 24 000 µm²), a switch for b5 sized with its current, or a segmented top bit. Each changes the
drawn DAC and needs the layout, LVS and the model benches again.
