## Frequency

| corner | samples | mean (GHz) | sigma (%) | min (GHz) |
|---|---|---|---|---|
| tt | 20 | 2.5 | 3.000 | 2.4 |
| slow_hot | 20 | 2.2 | two | 2.1 |
| fast_cold | 20 | 2.9 | 4.000 | 2.7 |
