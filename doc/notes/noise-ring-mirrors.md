# Noise estimate: the ring stage's own mirrors

## 1 What failed

The noise bench biased its ring inverters from ideal sources set to the bias copy's voltages, and summed two inverter currents through H elements, so the ring part held the inverters' own noise alone. With one real ring stage biased from its own bias tree and masters, the ring part at tt rose from 29.9 uV to 38.2 uV and the estimate from 62.4 uV to 66.8 uV (`signoff sim signoff/liaripple.toml noise --corner tt --out build/noise_final`, estimate from .noise on the schematic).

## 2 Cause

The starving PMOS of the stage and its keepers' head take their gate from the PMOS copy (vp), and the floor devices from the floor master. Their noise reaches the ring only there, and the transconductor part, which reads the noise at ictl, does not see it. At 1 MHz the per-device densities of the stage's node (a variant of the deck that also wrote every device's density, run at tt into build/noise_new) put 49% of the power in the stage's own devices, 24% in the copy's diode (xCC), 17% in the copy's control device (xYC), and 4% and 3% in the copy's floor device and the floor master.

## 3 Fix

The bench now joins the two outputs of one real ring stage, with inverter A pulling down and inverter B pulling up, biased by its own bias tree and masters and loaded by the next stage. The ring part is the node's whole short-circuit current noise, halved in power for one path. The centre path of the bias tree and the control master are then counted in both the transconductor and the ring parts, which errs high by a few percent of the ring part. The mirror ratio is read from the stage's ground return and includes the keepers' tail, an eighth of a path, which errs low by about 12% in the ring part.
