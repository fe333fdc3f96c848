## Frequency

| corner | samples | mean (GHz) | sigma (%) | min (GHz) |
|---|---|---|---|---|
| tt | 20 | 2.5 | 3.000 | 2.4 |
| slow_hot | 20 | 2.2 | 2.000 | 2.1 |
