| group | samples | void | sigma (mV) |
|---|---|---|---|
| pair | 19 | 1 | 1.17o |
