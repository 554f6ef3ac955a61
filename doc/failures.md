# eurus-quadra design failures

Each entry gives the failure as it was seen in simulation, its cause and the fix. Entries are grouped by block.

## 1. Charge pump and PFD

| Failure | Cause | Fix |
|---|---|---|
| A simple mirror pump mismatched source and sink by about 14% over 0.3 to 0.9 V (cp_check, tt). | The 2u/1u mirror devices have a low output resistance, so each current follows its own drain voltage. | The source gate is set by an amplifier that holds the off branch at out while both currents flow into it, so source and sink match at the actual output voltage. |
| The first PFD reset pulse was 560 ps (cp_check, tt). | The kit flop takes about 200 ps from RESET_B to Q, on top of the NAND and delay chain. | Gated outputs gave 210 ps but cost 34 devices more than the loop's CPU budget allows. The delay chain was removed, and the pulse is 300 to 580 ps over corners (open). |
| The charge at zero phase reached +-15 fC at the ends of the control range. | When a switch pair changed over, both switches were briefly off and the steered node was stranded. | The output switch now turns on before the off switch opens, using one more inverter on the up pair. |
| A five-transistor buffer had an offset of -48 mV at 0.9 V. | The input device entered triode, because the load diode's Vsg was large. | Replaced by a symmetrical OTA whose output reaches 0.3 V to vdd - 0.3 V. |
| The matching loop was unstable at the contract's 25 uA bias, and rang with 1 pF on the off branch. | Its crossover sat at or above the off-branch pole. | The amplifier runs from about 0.2 uA tails, and the off branch carries 0.5 pF. |
| The first pump and PFD had 71 and 114 devices. | Separate source DAC, replica loop and gated outputs. | One source device for every code, the sink DAC with series code switches, and no output gating (33 and 80 devices). |

## 2. Loop bench

| Failure | Cause | Fix |
|---|---|---|
| The whole loop took 20 ms a step, so 500 ns would take 43 minutes (loop, tt, first assembly). | About 560 PSP devices at 7.6 to 14 us a device and Newton iteration, 3.3 iterations a step. | Device budgets per block (420 devices with the four load flops), 40 steps a cycle, and a shorter settling run. |
| The first comparison came 40 ps late instead of 60 ps (loop, tt). | The phase alignment took the reference's crossing from its 40 ps rise, not from the pulse's start. | The kit buffer's delay is measured from the pulse's start on a later edge. |
| The preset control voltage left the oscillator about 1400 ppm off (loop, tt). | When the tanks start, the varactors' mean charge changes and lifts vctrl for some 20 ns before it spreads into C1, so the probes measured frequency at a higher vctrl than their preset. | Each probe frequency is paired with the mean vctrl of its window. |
