# DEM reference

mamtri.dem is the Python reference of the array's dynamic element matching. It turns a code k from -16 to +16 into the states (+1, 0 or -1) of the 20 cells in each of the 20 sub-intervals of a sample. The array's control inputs and the behavioural loop take their cell states from it, and the stimuli of the benches are written by it.

## Vector and rotation

Each sample starts from a vector of 20 elements:
- k of 0 and above: 16 - k zeros, k times +1, then the dummy pattern (+1, 0, -1, 0);
- k below 0: the dummy pattern (0, +1, 0, -1), |k| times -1, then 16 - |k| zeros.

The +1 run ends next to the pattern's +1 and the -1 run starts next to its -1, so the circular vector holds exactly four state changes for every code, one each of 0 to +1, +1 to 0, 0 to -1 and -1 to 0.

In sub-interval j of sample n, cell i takes element (i + d j) mod 20, with d = +1 in even samples and -1 in odd ones. The vector is loaded at offset 0 in sub-interval 0 of every sample.

| Function | Returns |
|---|---|
| `vector(code)` | The 20 elements of a code |
| `sample_states(code, sample)` | 20 tuples of 20 cell states, one per sub-interval |
| `frames(codes)` | The cell states of every sub-interval of a code sequence |
| `controls(state)` | The active-high controls (P, N, Z) of one cell state |
| `load_step(previous, code, previous_direction)` | The changes, by kind, from the last sub-interval of one sample to the first of the next |
| `sample_changes(codes)` | The number of changes in each sample, load step included |
| `read_stimulus(path)` | The codes of a stimulus file |

A code outside -16..+16 or of a type other than int raises DemError. A stimulus file that is missing, a folder, empty, not text, without a generator line, without samples, or with a line that is not `sample code thermometer` in order raises StimulusError with its file and line.

## Invariants

tests/test_dem.py checks each of them for every code and both directions:
- every cell takes every element exactly once per sample, so its sum over a sample is k;
- each of the 19 rotation steps in a sample has exactly four changes, one of each kind;
- a code held constant gives exactly 80 changes per sample, its load step included (76 in the first sample, which has no load step).

The planted fault `dummy_pattern_dropped` (tests/faults) fills the dummy cells with 0. A rotation step then has no change at code 0 and two at every other code, and `signoff run signoff/idac_unit.toml` must see the transition-count tests fail.

## Load steps

The load step between two codes depends on both codes and on the direction of the sample before it. It ranges from 3 changes (adjacent codes against the direction, for example -16 to -15 after an odd sample) to 20 (0 to 16 after an even sample, and 16 to 0 after an odd one), so a sample holds 79 to 96 changes. Every pair in both directions is enumerated in doc/dem_load_steps.md, which `python -m mamtri.dem report` writes and a test holds against its generator.

Direct changes between +1 and -1 occur only between codes of opposite sign (0 counts as positive) that are 12 or more apart, and the worst is 15 cells at once (16 to -16). Codes of one sign never swap, even when 12 or more apart (-16 to -4), and near the boundary only one direction swaps (0 to -13 after an odd sample, not after an even one). The settle bench and the behavioural loop must therefore include the +1 to -1 edge, and the large-step stimulus covers every such pair.

Two load steps were counted by hand in the tests: -16 to -15 after an odd sample gives 3 changes (+1 to 0, 0 to +1, -1 to 0), and 16 to -16 after an even sample gives 17 (15 swaps from +1 to -1, one +1 to 0, one 0 to -1). The code agrees with both.

## Stimuli

The stimuli are written by `make stimuli` (`python -m mamtri.dem stimuli`) into tests/cases, one sample a line as `sample code thermometer`. The thermometer holds the 16 signal positions (+ or - for each unit of the code, 0 for the rest), and the reader refuses a line whose thermometer does not match its code. Each file names its generator, and a test holds every committed file against its generator's output.

The thermometer column lists the signal positions in the order in which a growing code fills them, starting next to the dummy pattern, so it does not read in the vector's order. Position p of the column (0 for the first character) maps onto the vector as follows:

| Code | Column position p is vector element | Example, code 3 or -3 |
|---|---|---|
| 0 and above | 15 - p, counting back from the element before the dummy pattern | +3 reads `+++0000000000000`, and the vector holds 13 zeros, then +1 at elements 13 to 15, then the pattern at 16 to 19 |
| Below 0 | 4 + p, counting on from the element after the dummy pattern | -3 reads `---0000000000000`, and the vector holds the pattern at 0 to 3, then -1 at elements 4 to 6, then 13 zeros |

tests/test_dem.py holds this mapping for every code and position.

| File | Samples | Contents |
|---|---|---|
| dem_hold_every_code.codes | 66 | Every code from -16 to +16 held for two samples |
| dem_full_scale_ramp.codes | 65 | -16 to +16 and back, one code a sample |
| dem_large_steps.codes | 2771 | Every ordered pair of codes 12 or more apart (924 pairs and directions), each loaded after an even and after an odd sample |
| dem_sine_fs32.codes | 2048 | A 500 kHz sine (fs/32) of amplitude 12 from a second-order delta-sigma modulator, codes -14 to 14 |

The modulator is an error-feedback loop with a 33-level quantizer and a noise transfer of (1 - z^-1)^2. Uniform dither of +/-0.25 LSB from a fixed seed (20261220) is added at the quantizer input, so the file is the same on every run. Its signal transfer is 1, so the codes must hold the input's amplitude. A direct DFT in the tests finds 12.0 within 1% at bin 64 of 2048 and less than 0.05 at bin 65. `python -m mamtri.dem check tests/cases/*.codes` prints each file's length, code range and changes a sample:

| File | Changes a sample after the first |
|---|---|
| dem_hold_every_code.codes | 79 to 81 |
| dem_full_scale_ramp.codes | 79 to 81 |
| dem_large_steps.codes | 80 to 96 |
| dem_sine_fs32.codes | 79 to 86 |
