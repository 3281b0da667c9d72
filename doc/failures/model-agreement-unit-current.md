# Model agreement with the block parameters

The model bench used to meet model_agreement only after fitting the model to the transistor run it was compared with. It scaled u so that the model's I/u equalled the run's mean units on, then moved the comparator's trip point until the model's mean VOUT equalled the run's. With every parameter from the block runs and the noise off, the same bench at commit 4bef70e (`signoff sim signoff/dldo.toml model`, one corner at a time, extracted comparator, trim array and power array) gave these figures.

| Corner | Transistor ripple | Model ripple, block parameters | Error |
|---|---|---|---|
| tt | 12.79 mV | 12.56 mV | 1.8 % |
| ss_cold | 8.54 mV | 8.99 mV | 5.3 % |
| ss_hot | 9.20 mV | 7.08 mV, span 0 | 23.0 % |
| ff_cold | 16.93 mV | 36.56 mV, span 1 | 116 % |

Two parameters could place the operating point away from the loop's.

- The unit current. The array's block run sets VIN and VOUT at the array's own pins. In the loop the units draw through the bench's 0.5 ohm and the core's VIN and VOUT straps (0.43 and 0.48 ohm), which also carry the load. The transistor runs' own u, (I_load + I_bleed) over the mean units on, was 1.3 to 2.3 % under the array's u at the run's mean VOUT (0.984, 0.977, 0.977 and 0.987 of it at tt, ss_cold, ss_hot and ff_cold). Scaling u by 0.985 to 0.99 moved the ff_cold model onto the transistors' step (18.2 mV), and 0.98 did the same at ss_hot (10.0 mV, span 1).
- The trip point. We ran the comparator block deck at tt for 60 periods with VOUT held 4 mV off VREF in three patterns of decisions (the loop's alternation, all high, all low). INP just before the CKC edge settled at -0.116, -0.116 and -0.113 mV within five periods, so the comparator's kick does not move VREF's DC level with the pattern. The staircase's 1 mV steps still place the trip point only to within 0.5 mV. The fit had moved it by -0.5 to +1.0 mV, and over that range the ripple stayed on the same step at each corner.

So the unit current was the cause. The array now sits on its straps in a level of its own in the core netlist (`power_stage`), and the model bench takes u(V) and du/dVIN from that level with VIN through 0.5 ohm.

| Attempt | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1. The current that one more unit adds beside the units that carry 3 mA | 17.4 % | 16.5 % | **40.7 %** | 8.9 % |
| 2. The mean current of the units nearest to carrying 3 mA (4, 7, 7 and 3 units) | 5.7 % | 6.1 % | 9.6 % | 7.4 % |

The first attempt counts the current that the units already on lose to the larger drop, so its u (694.9 uA at tt) fell 1.4 % under the loop's own (704.9 uA). The model's n units carry n times u, so u must be their mean current. The second attempt is kept. Its u at 0.9 V is 707.0, 421.1, 405.2 and 1142.8 uA, against 704.9, 419.6, 401.3 and 1129.6 uA from the transistor runs at their own mean VOUT. The next step of the model's ripple lies 0.4 % of u away at ff_cold and 0.8 to 1.6 % away at the other corners (u scaled in steps of 0.4 %), so the row holds with little margin in u.
