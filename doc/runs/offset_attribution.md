Offset sigma by device group at tt over 20 samples, schematic, written by `python3 -m sorrel_trip.attribution table` (the last step of `make offset-attribution`) on runs of that target's `signoff sim` commands, started with -j 1 and the six groups side by side, on commit 79d203e.

| group | samples | void | sigma (mV) |
|---|---|---|---|
| pair | 19 | 1 | 1.179 |
| loads | 18 | 2 | 0.511 |
| npn | 19 | 1 | 0.524 |
| latch | 19 | 1 | 0.765 |
| rest | 19 | 1 | 0.044 |
| groups in quadrature | | | 1.586 |
| all | 19 | 1 | 1.593 |

Void runs, left out of their group's sigma:

- pair tt_sample_18: TRAN:  Timestep too small; time = 1.00142e-06, timestep = 1.25e-21: trouble with xdut.xpreamp.xqo2:npn13g2_nx_vbic-instance q.xdut.xpreamp.xqo2.qnpn13g2
- loads tt_sample_18: TRAN:  Timestep too small; time = 2.77529e-06, timestep = 1.25e-21: trouble with xdut.xpreamp.xqo2:npn13g2_nx_vbic-instance q.xdut.xpreamp.xqo2.qnpn13g2
- loads tt_sample_6: TRAN:  Timestep too small; time = 8.81417e-07, timestep = 1.25e-21: trouble with xdut.xpreamp.xqo2:npn13g2_nx_vbic-instance q.xdut.xpreamp.xqo2.qnpn13g2
- npn tt_sample_15: TRAN:  Timestep too small; time = 1.00142e-06, timestep = 1.25e-21: trouble with xdut.xpreamp.xqo2:npn13g2_nx_vbic-instance q.xdut.xpreamp.xqo2.qnpn13g2
- latch tt_sample_10: TRAN:  Timestep too small; time = 3.33443e-07, timestep = 1.25e-21: trouble with xdut.xpreamp.xqo2:npn13g2_nx_vbic-instance q.xdut.xpreamp.xqo2.qnpn13g2
- rest tt_sample_1: TRAN:  Timestep too small; time = 1.84142e-06, timestep = 1.25e-21: trouble with xdut.xpreamp.xqo2:npn13g2_nx_vbic-instance q.xdut.xpreamp.xqo2.qnpn13g2
- all tt_sample_2: TRAN:  Timestep too small; time = 2.07344e-06, timestep = 1.25e-21: trouble with xdut.xpreamp.xqo2:npn13g2_nx_vbic-instance q.xdut.xpreamp.xqo2.qnpn13g2
