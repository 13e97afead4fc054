# khutor-thermo datasheet

khutor-thermo is a temperature sensor hard macro for IHP SG13G2. It converts die temperature into a 10-bit code with one conversion every 12 clocks of a 1 MHz clock. After a one-point trim at 27 C the code follows a fixed line through absolute zero, so one table serves every part.

A self-biased PTAT core of npn13G2 units at an 8:1 emitter ratio sets a branch current proportional to absolute temperature. A cascoded mirror leg carries twice that current into a trimmed rppd string, whose voltage V_PTAT is sampled onto a bridge-capacitor SAR array and converted against the 0.9 V reference. The trim word scales only the string, and so only the gain.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, sg13_lv devices only |
| vref | analog input | 0.9 V reference, the DAC's high level and the comparator's reset level |
| clk | input | 1 MHz conversion clock |
| start | input | synchronous to clk, changed on its falling edge; a rising edge starts a conversion from any state |
| trim[4:0] | input | static trim word, 16 is mid-range, a higher word gives a higher gain |
| code[9:0] | output | result, valid from the done pulse until the next start edge and 0 from that edge until the next done |
| done | output | one-clock pulse with each new result, 12 clocks after the start edge |

The macro has no reset pin. Its outputs are unknown from power-up until the first start edge, which clears the sequence, the SAR register and the code register.

## Transfer function

    code = floor(2 LSB/K x T_K)
    T_C  = (code + 0.5) / 2 - 273.15

The LSB is 0.5 K, or 0.879 mV of V_PTAT against a 0.9 V reference. On this line, not from a run, the code runs from 466 to 796 and V_PTAT from 0.410 to 0.700 V from -40 to 125 C.

## Timing

| Edge | Event |
|---|---|
| E0 | rising clk edge that sees start high after a low; the sequence restarts and code reads 0 |
| E0 to E2 | the array tracks V_PTAT, as it does whenever the macro is idle |
| E2 | top-plate and reference switches open, then the input switch |
| E2 to E12 | bits 9 to 0, each decided on the falling clk edge and stored on the next rising edge |
| E12 | code takes the result and done is high for one clock |

The front end starts without help from a supply step or any ramp from 1 to 100 us, and recovers from a dip of the supply, and it needs up to 50 us to settle after the ramp or dip ends (36.5 us at most in the start-up rows of the CI run named in the README, schematic), so the first start edge must come at least 50 us after the ramp ends. The front end gives an internal ready level while its core runs, which the conversion logic does not use yet. The flip-flops power up in any state, and the counter reaches idle, with the array tracking V_PTAT, within 12 clocks while start is low; give those 12 clocks before the first start edge, or the first conversion can start from another DAC state and read low (finding R1 of the design review). The whole-macro benches ramp vdd and vref from zero over 100 us, start the logic idle and tracking, and give the first start edge at 151.5 us.

A start still high at E12 starts the next conversion on that edge, so a held start gives one result every 12 clocks. With start held high there is no further start edge, and code holds each result until the next one. With a pulsed start, code reads 0 from each start edge until its done.

Bias loops that read the code must capture it on done. A loop that samples code at any other time can see 0 (-272.9 C on the line) for up to 12 clocks after a start edge, which is 12% of the time at 10 kS/s.

## Trim

The trim is taken once in production, at 27 C and 1.2 V:

1. Set trim[4:0] to 16 and convert once at a known die temperature near 27 C.
2. Run `python3 -m khutor_trim trim CODE CELSIUS` (the production trim procedure in python/khutor_trim), which prints the trim word.
3. Store the word in the part's fuses or configuration and drive trim[4:0] with it.

The trim spans +/-5% of gain in 31 steps of 0.32%. A reading whose gain error lies outside the range is refused with an error.

## Results

The figures are those of the CI run recorded in the README. The bridge-capacitor array is simulated from its extracted layout in every conversion, and the other blocks from their schematics with estimated wire loads. The drawn array is 68.11 um by 95.60 um (6,511 um2, bridge-capacitor array records).

See the README's results table.
