# Column fixed-pattern noise at every corner

This record is written by `make model-fpn-record` (kloramp/model_fpn.py), which runs the model_fpn bench with `signoff sim signoff/kloramp.toml model_fpn --corner C` at each corner, two ngspice runs at a time. Each run converts one column at 30 fixed mismatch seeds (201 to 230), on a source ramp of the corner's design slope, with the shared bias diode held at its nominal device. The comparator is simulated from its extracted layout, the test switches from their schematics and the kit buffer from the kit's layout.

The levels converted above the reset level (V) were tt 0 / 0.4602 / 0.9604, ss_hot 0 / 0.4183 / 0.8729, ss_cold 0 / 0.4183 / 0.8729, ff_cold 0 / 0.5111 / 1.0666, ff_hot 0 / 0.5111 / 1.0666.

The figures of each corner are listed below.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| columns that missed a trip | 0 | 0 | 0 | 0 | 0 |
| LSB of the deck's ramp (mV) | 0.9770 | 0.8880 | 0.8880 | 1.0850 | 1.0850 |
| offset after CDS, sigma (LSB) | 0.0009 | 0.0012 | 0.0010 | 0.0010 | 0.0018 |
| gain error, sigma (%) | 0.0121 | 0.0111 | 0.0112 | 0.0133 | 0.0132 |
| offset and gain correlation | 0.03 | 0.01 | 0.04 | 0.04 | 0.01 |
| FPN at dark, 128 columns (LSB rms) | 0.0008 | 0.0011 | 0.0009 | 0.0009 | 0.0017 |
| FPN at code 1023, 128 columns (LSB rms) | 0.113 | 0.104 | 0.104 | 0.123 | 0.123 |
| spread of the samples at code 1023 (LSB) | 0.124 | 0.114 | 0.114 | 0.136 | 0.135 |
| its 95 % bounds (LSB) | 0.099 to 0.167 | 0.091 to 0.153 | 0.091 to 0.154 | 0.108 to 0.183 | 0.108 to 0.182 |
| largest rms residual of a column's line (LSB) | 0.0055 | 0.0067 | 0.0024 | 0.0053 | 0.0113 |
