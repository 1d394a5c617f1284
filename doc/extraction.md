# Extracted netlists

The drawn cells, vco_core, vco_bank and divider, are simulated in every bench from Magic's extraction of their layout with parallel fingers merged. `make layout` draws each cell into build/gds and then writes build/merged/CELL.spice, and each configuration names that file with `extracted` on the cell's `[[cell]]`. signoff still matches it against the schematic in netgen and holds it to at least half of Magic's capacitance. Any cell added to LAYOUT in the Makefile gets its merged netlist the same way.

The 5 GHz core and bank are drawn too, but they are in LAYOUT_10G and outside sign-off. `make drawn_10g` writes their merged netlists from their schematics without the wire estimates (build/drawn), and runs each in its own configuration in benches/. Their merged netlists have not been compared with their per-finger netlists.

## How the merged netlist is made

slitone/merge.py runs Magic once on the drawn GDS (mk/merge.tcl) and writes two views of the same extraction, one device per finger and one with `ext2spice merge conservative`. Magic merges fingers of equal W and L on the same nets into one kit device with `M` copies, but it gives every copy the junction areas of the first finger. Magic puts whatever diffusion of a net is left over on one finger, so that copy rule can multiply a 68 um² source area by 35. The script therefore splits each merged device into groups of fingers whose ad, as, pd and ps are equal, and writes each group with `m` and the kit's `mult` set to its count. The copies of a group then simulate exactly as its fingers do.

The script also gives the inner nets their schematic names, by refining each net's neighbourhood from the ports inwards, so that probes such as xdut.xbank.plate0p still reach their nets. It writes the ports in the schematic's order. A net that it cannot place uniquely keeps Magic's name and is reported.

| Cell | MOS fingers | Merged devices |
|---|---|---|
| vco_core | 296 | 9 |
| vco_bank | 151 | 18 |

## Agreement with the per-finger netlist

You compare the two netlists on the start-up deck at tt, at code 1 and Vtune 0.9 V, because it is the shortest bench that runs the whole tank from the supply ramp. Frequency is taken from the tank's zero crossings from 50 ns to the end of the run, and swing as the start-up bench measures it. Both runs are extracted.

| Netlist | Command | Tree | Date (UTC) | Frequency after 50 ns | Swing | Settle | Wall time |
|---|---|---|---|---|---|---|---|
| per finger, as signoff extracts it | `signoff sim signoff/slitone.toml startup --corner tt -j 2` | f28f947 | 2026-12-24 15:00 | 2.30596 GHz | 1.7773 Vpp | 23.53 ns | 207 s |
| merged | the same, with `extracted` set | 91096cf | 2026-12-24 15:07 | 2.30597 GHz | 1.7773 Vpp | 23.41 ns | 41 s |

The frequency differs by 0.0004% and the swing by less than 0.01%, against the 0.2% and 1% allowed, so the merged netlists are used in slitone.toml, vco_core.toml and vco_bank.toml. The settling time moves by about 1 ns with the time step, so it is not compared.

The core and bank were then redrawn, with the loading resistor gone and two varactor sections, and the divider was drawn. The comparison was run again on the redrawn cells, with the same deck and measurement, on commit 4a24f17 (a working commit that is not in the history) on 2026-12-24, one ngspice thread each, as `signoff sim` of the start-up bench at tt with and without the `extracted` keys.

| Netlist | Date (UTC) | MOS instances | Frequency after 50 ns | Swing | Settle | Wall time |
|---|---|---|---|---|---|---|
| per finger | 17:56 | 434 | 2.31798 GHz | 1.4923 Vpp | 24.30 ns | 155 s |
| merged | 17:59 | 47 | 2.31796 GHz | 1.4921 Vpp | 23.59 ns | 26 s |

The frequency differs by 0.001% and the swing by 0.014%, so the merged netlists stay in use. The start-up bench leaves out the divider, so the drawn divider's two netlists were compared on the divide bench at tt with no mismatch sample, the same way at 18:06 UTC.

| Divider netlist | Ratio | Clock swing | Duty-cycle error | Divider current | Wall time |
|---|---|---|---|---|---|
| per finger | 7.99989 | 0.4614 V | 0.4235% | 1.4906 mA | 20 s |
| merged | 7.99989 | 0.4613 V | 0.4231% | 1.4907 mA | 9 s |

## Why the nf-merged netlist disagreed

A netlist that merges each finger group into one device with nf fingers and the sums of w, ad and pd simulates differently for two reasons in the kit's models under ngspice.

- ngspice picks the BSIM4 bin from the instance's whole W, not from W/nf. A pair side of 112 fingers of 5 um as one w=560 nf=112 device takes the pfet bin for 7 to 1010 um instead of the bin for 5 to 7 um. At Vgs -1.0 V it has a 14 mV lower threshold, 2% more gm, 11% more gds and 6% more drain current than the fingers.
- The kit's models use rbodymod=1, which gives each instance one set of fixed 50 ohm body resistors. m scales them with the copies and nf does not, so a merged varactor's junctions sit behind 35 times the resistance. At 2.5 GHz and Vtune 0.9 V the 35 varactor fingers of one side have a Q of 52 as fingers or with m, and 35 with nf.

m keeps both the bin and the body network of one finger, which is why the merge uses it. These trials ran the tt start-up deck with one device group merged at a time and the rest per finger, on commit f28f947. They ran ngspice on the deck directly, without signoff's own ngspice settings, so they compare with the per-finger run under the same conditions in the first row.

| Variant | Frequency after 50 ns | Swing | Wall time |
|---|---|---|---|
| per finger | 2.30652 GHz | 1.7907 Vpp | 165 s |
| pair with nf | 2.30334 GHz | 1.7005 Vpp | 107 s |
| varactors with nf | 2.30413 GHz | 1.6738 Vpp | 163 s |
| band switches with nf | 2.30632 GHz | 1.7835 Vpp | 150 s |
| tail with nf | 2.30604 GHz | 1.7786 Vpp | 140 s |
| every group with nf | 2.30041 GHz | 1.5771 Vpp | 34 s |
| Magic's merge, first finger's areas on every copy | 1.80285 GHz | 0.9380 Vpp | 30 s |
| m, each net's area spread evenly over the copies | 2.30631 GHz | 1.8250 Vpp | 30 s |
| m, groups of equal sizes (the merged netlist) | 2.30651 GHz | 1.7906 Vpp | 30 s |

The pair and the varactors carry the difference. The band switches and the tail, which sit at AC ground or carry little swing, move the frequency by less than 0.03%.

The last two rows show why a group of copies must hold fingers of equal sizes. Magic puts a net's leftover diffusion on one finger, behind that finger's own body resistors. Spread over 35 copies, the same junction sees a 35th of the resistance and loses less, so the swing rises by 1.9%.

## Mismatch

The kit scales each device's threshold mismatch by 1/sqrt(l w mult), and `m` copies share one draw. With `m` alone a merged group would draw the mismatch of a single finger for all of its copies, which is sqrt(m) times too large. The merged netlist therefore sets `mult` to the same count as `m`, so the group draws the mismatch of its whole area, as a device of that size would. netgen drops `mult` from the comparison. This matters for the divider, whose divide_mismatch row runs 30 samples, once it is drawn.

## Sign-off cost

The merged netlists carry most of the saving. The benches whose rows measure the tank (startup, tuning, pushing, phase_noise and band_settle) also leave out the divider, whose edges set most of their time steps once the tank is merged, and each bench's largest time step is chosen from a run at half that step. The table gives each slitone.toml bench's run time at tt, with the drawn cells extracted.

| Bench | Per finger, f28f947 | Merged, 3d6822b |
|---|---|---|
| selftest | 1041 s | 133 s |
| band_settle | 1151 s | 75 s |
| phase_noise | 766 s | 49 s |
| tuning | 652 s | 47 s |
| model | 452 s | 60 s |
| startup | 184 s | 14 s |
| pushing | 143 s | 11 s |
| divide, nominal and 30 samples | 673 s | 185 s |
| overdrive | 37 s | 16 s |

The per-finger times come from a `signoff run signoff/slitone.toml -j 4` of f28f947 that started at 14:49 UTC on 2026-12-24, and the merged ones from `signoff sim signoff/slitone.toml ... --corner tt,slow,fast -j 2` on 3d6822b (a working commit that is not in the history) at 15:43 UTC the same day. Both ran on a shared machine, so each time holds a few percent of noise.
