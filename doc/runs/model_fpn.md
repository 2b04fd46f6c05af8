# Column fixed-pattern noise at every corner

This record is written by `make model-fpn-record` (kloramp/model_fpn.py), which runs the model_fpn bench with `signoff sim signoff/kloramp.toml model_fpn --corner C` at each corner, two ngspice runs at a time. Each run converts one column at 30 fixed mismatch seeds (201 to 230), on a source ramp of the corner's design slope, with the shared bias diode held at its nominal device. The comparator is simulated from its extracted layout, the test switches from their schematics and the kit buffer from the kit's layout.

The levels converted above the reset level (V) were tt 0 / 0.4602 / 0.9604, ss_hot 0 / 0.4183 / 0.8729, ss_cold 0 / 0.4183 / 0.8729, ff_cold 0 / 0.5111 / 1.0666, ff_hot 0 / 0.5111 / 1.0666.

The figures of each corner are listed below.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| columns that missed a trip | 0 | 0 | 0 | 0 | 0 |
| LSB of the deck's ramp (mV) | 0.9770 | 0.8880 | 0.8880 | 1.0850 | 1.0850 |
| offset after CDS, sigma (LSB) | 0.0013 | 0.0016 | 0.0011 | 0.0010 | 0.0023 |
| gain error, sigma (%) | 0.0063 | 0.0060 | 0.0058 | 0.0069 | 0.0196 |
| offset and gain correlation | 0.33 | 0.39 | 0.38 | 0.28 | 0.07 |
| FPN at dark, 128 columns (LSB rms) | 0.0012 | 0.0014 | 0.0010 | 0.0009 | 0.0021 |
| FPN at code 1023, 128 columns (LSB rms) | 0.057 | 0.053 | 0.052 | 0.062 | 0.181 |
| spread of the samples at code 1023 (LSB) | 0.065 | 0.062 | 0.060 | 0.071 | 0.201 |
| its 95 % bounds (LSB) | 0.052 to 0.088 | 0.049 to 0.083 | 0.048 to 0.081 | 0.056 to 0.095 | 0.160 to 0.270 |
| largest rms residual of a column's line (LSB) | 0.0045 | 0.0064 | 0.0035 | 0.0045 | 0.0541 |
