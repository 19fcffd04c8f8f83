# Generator tails: schematic width against drawn fingers

## Failure

The first sign-off run of the drawn generator and start-up (`signoff run signoff/nevtik.toml` on commit a1a18f7) read a supply current of 7.44 µA at tt against 7.80 µA on the schematic, and the uncorrected reading at the corner's own temperature moved from 0.001 °C to 0.25 °C at tt and from 0.56 °C to 1.41 °C at ss_cold. Every row was still met.

The operating point of the generator and start-up alone (benches/coreop.sp, IPTAT held at 0.9 V and IREF at 0.7 V) located it. On that schematic at tt (`signoff sim signoff/nevtik.toml coreop --corner tt --schematic`, same deck) the core drew 6.939 µA with tail A at 0.163 V, and the extracted cells drew 6.576 µA with tail A at 0.172 V, while IPTAT and IREF agreed within 0.13%.

## Cause

Tail A was written as one nfet of w=12 l=8 and tail B as one of w=4 l=8, and the layout draws them as six and two fingers of w=2, the width of NB's diode. The kit's MOS models are evaluated on each device's own width, through their size bins and width-dependent terms, so one w=12 device is not six w=2 devices, and the single wide device mirrored NB by another ratio than its drawn fingers. LVS matches either form, because netgen adds parallel fingers into one device, so the check could not show it. Tail A is below saturation at these currents (see the headroom note), so the extra current of the schematic's tails moved the clamps' operating points and, through them, X by about 0.05%.

## Fix

The schematic now writes both tails as the w=2 fingers that the layout draws (XMTA1 to XMTA6, XMTB1 and XMTB2). The layout is unchanged, LVS still matches (`signoff extract signoff/nevtik_core.toml nevtik_generator`), and the fixed line was regenerated from the changed schematic (`make line`: slope 3.0163e-3 per °C, X at 27 °C 0.96483 fast and 0.96540 fine, from 3.0136e-3, 0.96532 and 0.96588).

With the change, `signoff sim signoff/nevtik.toml coreop --corner tt,ss_cold,ff_hot` with and without `--schematic` reads:

| Corner | Core current, schematic | Core current, extracted | IPTAT, schematic | IPTAT, extracted | Tail A, schematic | Tail A, extracted |
|---|---|---|---|---|---|---|
| tt | 6.577 µA | 6.576 µA | 0.49385 µA | 0.49374 µA | 0.172 V | 0.172 V |
| ss_cold | 5.214 µA | 5.213 µA | 0.34845 µA | 0.34830 µA | 0.234 V | 0.234 V |
| ff_hot | 7.827 µA | 7.825 µA | 0.71692 µA | 0.71700 µA | 0.075 V | 0.075 V |

The other multi-finger devices (cascodes, clamp loads, clamp A pair) stay written at their whole width: with the tails mended, IPTAT of the schematic and of the drawing differ by at most 0.04% at these corners, which is about 0.1 °C of X, and the core current by at most 0.03%.

After the change, the crossing runs on the schematic (`make crossings`), the settling and headroom records at the sign-off corners and the mismatch record (`make mismatch`) were made again; their notes give the present figures. The crossing runs of the drawn cells (`make crossings-extracted`) were not repeated, because the layout did not change.
