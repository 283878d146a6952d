# Noise figure, attempt 2: a larger gb/ga

With x = gb/ga, LNA3's device weights are w_a = 4x/(1 + x)^2 on MA and w_b = ((1 - x)/(1 + x))^2 on MB ("Systematic generation of wide band CMOS low-noise amplifier topologies", Table 7). A larger x moves weight from MA to MB and raises the gain at 1 GHz. The cause and the analysis of the row are in the note "Core noise figure above the limit".

## Budget

From 1b of the first attempt, MA narrowed to W 40 (ga 4.8 to 4.1 mS, x 3.9 to 4.5). MA's channel share scales with w_a (1.43 to 1.30), its flicker share with w_a gm/(W L) (0.40 to 0.55), the bleed with w_a/ga (0.37 to 0.39), and MB with w_b (1.22 to 1.43). F - 1 = 4.10, or 7.1 dB at tt. The budget predicts a loss, because MB's effective NEF at 100 MHz is no lower than MA's.

## Sizes

The bleed, MB, the sink and rf_out as in 1b (four pMOS units W 64 L 0.35 with 1.1 k, 16/24 of the stack, 250 ohm sink). MA W 40 L 0.4 at 8/24 of the stack.

## Figures

NF is the ac bench's nf_db (`signoff sim signoff/virma.toml ac --corner X --samples 0`, schematic, worst of the searched code and its neighbours, 100 MHz to 1 GHz).

| tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| 6.94 | 7.65 | 6.16 | 6.22 | 7.62 |

Gain 12.33 / 11.35 / 11.17 dB at tt / ss_hot / ss_cold, worst S11 -17.0 dB, least K 1.72. MA's higher VGS left the vga replica pMOS 29 mV of saturation margin at the slow-MOS, low-resistor crossing.

Shares of F at 100 MHz from `benches/blocks/core_op.sp` (schematic, bench DAC, searched code):

| corner | NF 100 MHz (dB) | MB | MA | bleed | sink |
|---|---|---|---|---|---|
| tt | 6.89 | 1.38 | 1.73 | 0.39 | 0.20 |
| ss_hot | 7.57 | 1.89 | 2.01 | 0.47 | 0.21 |

## Result

As budgeted, the gain rose 0.6 dB and NF rose 0.1 dB. A larger x trades MA for an equally noisy MB.
