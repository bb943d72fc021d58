# Second-check cases of the LDO sizing figures

The waveform reader refuses comment lines, so the origin of each file is given here rather than in the file.

| File | Origin | Check |
|---|---|---|
| `step_two_vectors.txt` | the first 8 rows of one `step.txt` | `ldomeasure::read` with 3 vectors fails at line 1 |

## step_two_vectors.txt

The rows come from the `step.txt` that `ldobench::step` wrote in one ngspice-45 run at tt and VIN 1.3 V, at the counts of `tests/ldocross.test`. The run writes three vectors (VOUT, the sink current at PG and PG itself), six columns a row. The columns of the third vector were left out, so every row holds two vectors in the layout that `wrdata` gives them. This is what a step deck that writes one vector too few leaves behind. The file reads as two vectors, and the sizer, which reads `step.txt` as three, must refuse it.
