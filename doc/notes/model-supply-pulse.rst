The model's supply step had ended before lat
=============================================

The model bench's clock run gives the supply coupling from a 100 mV supply
pulse at seven times before lat, each compared with the quiet cycle before
it. In its first version each pulse's top was 8 ns long. The earliest pulse,
whose rising edge is centred 8 ns before the clock edge, therefore began to
fall 0.5 ns after the clock edge and was about half way down at lat
(1.10 ns at tt). Its coupling point, 9.1 ns before lat, read the response to
a pulse and not to a step. The first `make model-records` carried it
(a trip shift of +0.11 mV at tt for that point).

Found by the deck's own test on the behavioural stand-in, whose preamp
output follows the supply with a known coupling: that point read 57.5 % of
it.

Fix. The pulse's top is 12 ns long, so every pulse is still high at lat, and
the test expects the full coupling for every point but the last, whose 1 ns
edge is centred 0.43 ns before the stand-in's lat and has not finished
rising there. The records were made again.
