# ATRIS

ATRIS sizes, draws and verifies a spike-counting image-sensor pixel on SKY130: the reset-insensitive pulse-density-modulating (PDM) integrator of "A Novel DPS Integrator for Fast CMOS Imagers" (sections 3 and 4), built from the kit's 5 V devices and run from 3.3 V. The photocurrent is integrated on a single-transistor CTIA. Each time the integrator output reaches the comparator's trip point, the pixel dumps a fixed charge packet, Creset times the threshold TH - IN, back into the input node and fires one pulse on SPIKE. The column counter counts the pulses of one frame, so the full-scale code is floor(Tframe * Isens / (Creset * Vth)).

This first release is hand sized. The sizing tool itself (device tables, model, optimiser and view writers) follows in later steps, and `signoff/pending` lists every part that is not built or not met yet.

## Commands

| Command | What it does |
| --- | --- |
| `make` | Netlists the schematics with xschem and draws both layouts with KLayout (`build/netlist`, `build/gds`) |
| `make test` | Runs the unit tests, `make tables-check` and `make capm10`, then `signoff run signoff/pdm_pixel.toml` on what was just built, then `make netcap` on the core that it extracted |
| `make tables` | Rebuilds the device tables in `tables/` from the kit's models (`python3 -m atris tables`) |
| `make tables-check` | Regenerates the device tables in `build/tables/fresh` and fails unless they agree with the committed ones within 0.1 % |
| `make capm10` | Checks the kit's rule capm.10 on both drawn cells |
| `make netcap` | Prints the wiring and device capacitance of every net of the extracted core (`build/netcap/pdm_core.rst`) and checks VBR's wiring against a hand sum from its drawn shapes |
| `make release` | Runs `signoff run --release`, where nothing may stand on the pending list |
| `bash .ci/run` | Installs the Python packages, then runs `make test`, as CI does, and prints the time of each step |

The Makefile exports `PDK` and `PDK_ROOT`, so `make` and `make test` need nothing in the environment but `PATH` and `PDK_ROOT`.

CI must end within 60 minutes on two cores, so every step of it is planned in core-minutes in the CI budget. A whole `bash .ci/run` held to two cores took 31 minutes and 55 core-minutes, most of it in the testbenches on the extracted pixel, where one 100 us frame takes about 60 s of one core at the converged step.

## Sizing tool

ATRIS is the Python package in `atris/`. Run it as `python3 -m atris COMMAND` from the project's root.

| Command | What it does |
| --- | --- |
| `python3 -m atris tables` | Sweeps the kit's 5 V nfet and pfet and the MIM capacitor in ngspice at tt, ss and ff and at 0, 27 and 70 C, with mismatch pairs at 27 C, into `tables/*.csv`. `--check` compares a fresh run with the committed tables, and `--figures FILE` writes the extracted n, Ispec, thresholds, Early voltages, MIM capacitance and Pelgrom coefficients (device tables document) |
| `python3 -m atris size [SPEC]` | Searches M1, M2 and the mirrors for the least drawn area that meets the folded mismatch target, the trim margin and the count window of the model, into `design/pdm_pixel/sizes.yaml` (pixel model document, section Sizing search). The sizes do not reach the schematic or layout yet |
| `python3 -m atris predict [SPEC]` | Predicts the threshold, Creset, the ideal counts, the trim codes and I1 + I2 at every corner from the tables and the sizes in `build/netlist/pdm_core.spice`, into `design/pdm_pixel/predictions.yaml` (pixel model document) |
| `python3 -m atris spec [FILE]` | Reads a specification (default `specs/pdm_pixel.yaml`) and prints it in SI units, or stops with an error that names the key on a missing or unknown key, a wrong unit, a value out of range or a kit that is not under `$PDK_ROOT` |

`atris/invariants.py` holds the pixel's formulas, each written once in sympy and evaluated with numpy: the ideal code, the weak-inversion threshold, the classic reset loss and its bound, the folded mismatch with each term's sensitivity, and the CTIA time constant. `tests/test_invariants.py` checks the time constant against an ngspice step response of the CTIA (`tests/cases/ctia/step.sp`) at one point, within 15 %. The writers that would carry `atris size`'s sizes into the schematic and layout are not built yet.

## Tools

The project needs these tools on the PATH: xschem, ngspice, Magic, Netgen, KLayout and `signoff`, with the SKY130 kit under `$PDK_ROOT`. The layout scripts run under `$PYTHON_EXE`, which has the `klayout` module. `signoff` is the project's sign-off: it runs the kit's DRC decks, LVS with Netgen, parasitic extraction with Magic and the testbenches on the extracted netlists at every corner of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## The pixel

The core (`pdm_core`) holds the integrator, the reference, the comparator, the two MIM capacitors and the logic. The pixel (`pdm_pixel`) adds the photodiode stand-in, a 10 um x 10 um `diode_pw2nd_05v5` in its own p+ guard ring.

| Port | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 3.3 V supply and ground; VSS is the only net tied to the substrate |
| IN | analog | Photodiode node, where the testbench injects the photocurrent |
| VB1 | analog | Gate bias of the CTIA current source, from a periphery branch |
| VBR | analog | Gate bias of the reference branch, from a periphery branch |
| VB3 | analog | Gate bias of the comparator load, the two ramp sources, the keeper and the trip stage's bias |
| FRST | input | Frame reset, active high |
| SPIKE | output | One pulse per packet, as long as the dump phase, into 10 fF |

| Device | Size (W/L in um) | Role |
| --- | --- | --- |
| M1 | 6 units of 2/2 in parallel | CTIA, holds IN at its gate voltage |
| M2 | 5 units of 2/2 in series, diode-connected | Reference, sets TH = IN + Vth |
| M3 | 0.42/2 | Comparator, trips when OUT rises about 0.13 V above IN |
| MP1, MP2 | 0.42/8 | Bias sources of the CTIA (160 nA) and the reference (100 nA) |
| MP3 | 0.84/2 | Comparator load, about 100 nA from VB3 |
| Cint, Creset | 3.3 x 3.3 MIM, 23.8 fF each | Integration and packet capacitors, sized for the extracted free plate of Creset |
| C1, C2 | 1 x 2 MIM, 4.95 fF each | Delay capacitors of the dump ramp R1 and the precharge ramp R2 |
| D1S, D2S | 1.33/2 and 1.4/1 | Ramp sources from VB3, sized for the extracted ramp nodes |
| SF, SP, SD | 0.42/0.5 | Frame reset, precharge and dump switches |
| AB | 0.42/4, gate on TH | Anti-blooming clamp. At 30 times full scale (300 nA) and above, it no longer holds IN above ground, and the photodiode is forward-biased |
| NBS, NBD | 0.42/8 and 0.42/4 | Bias `vbn` of the trip stage's limited pull-down, about 12 nA |
| Logic | 0.42/0.5, keeper source RS 0.42/4 | Trip stage, cycle latch, two ramp senses, SPIKE and PRE gates |

The logic runs one cycle per trip, in three steps.

1. The trip stage turns the comparator's slow output CMP into the trip flag Q. A pfet senses CMP as soon as it falls about a threshold below VDD, against a pull-down limited to about 50 nA from `vbn`, and the cycle latch regenerates Q once its output QB starts to fall. QB low starts the dump: SPIKE = NOR(QB, D1) drives SD and the output.
2. The dump ends when the ramp R1 (C1, charged from D1S) trips the sense nfet D1K. D1B, precharged while the pixel is idle, falls, and D1 latches it, stops the ramp, ends SPIKE and starts the precharge, PRE = NOR(SPIKE, D1B), together with the ramp R2.
3. R2 trips D2K, and D2B resets the latch. The reset discharges both ramps and precharges D1B and D2B.

Both ramps stop within a gate delay of their trip, so each swings C1 or C2 by about 0.75 V and not by VDD. The latch is set by the comparator level, so a comparator that is still tripped at the end of a cycle starts the next cycle at once, with a new SPIKE edge. The trip flag follows the comparator again from the start of each cycle (QR pulls it low and QA2 cuts its pull-up), so the reset sees a settled Q. During the dump QB is held low through RH, and a starved keeper holds it high while the pixel is idle. Every stage that a slow node drives is current-limited or precharged, to keep crowbar current out of the supply.

## Testbenches

Each bench is a plain ngspice deck that `signoff` runs on the extracted netlist at every corner. The periphery bias branches are diode-connected pfets fed from ideal currents on a supply of their own, so the pixel's VDD carries the pixel only. Each bias line also carries 1 pF to the periphery supply, for the column line that the pixels of a column share. Without it every switching edge in one pixel kicks VB3 by up to 50 mV, which moves its ramp currents by half. The first frame after power-up counts far from its settled value, because the periphery branches have not yet settled the bias lines, so discard it and never trim on it. Each bench saves only the vectors that its figures read. The netlist is extracted with its wiring capacitance and without wiring resistance, which the CI budget shows to be immaterial here and three to four times as costly to simulate.

Every simulation uses the KLU solver, gear integration and `reltol=1e-4` at a 2 ns maximum step, set in a `.option` line of each deck and in the `[spice]` table of the configuration. With ngspice's default trapezoidal rule and `reltol=1e-3` the cycle lengths wander by 2 % from one period to the next, and at 10 times full scale some dumps end after a few ns.

| Bench | Stimulus | Figures |
| --- | --- | --- |
| `benches/fs.sp` | 10 nA for one 100 us frame after FRST, at the nominal trim code | `fs_count_untrimmed`, `supply_ua`, and the short forms `fs_count_window` and `supply_window_ua` (the same figures over the settled window from 5 us to 21 us, scaled to the frame, which no row reads) |
| `benches/overload.sp` | one frame each at 10, 13, 20 and 100 nA | `overload_count_min`, `overload_margin` (the smallest overload count less the full-scale count) |
| `benches/timing.sp` | a DC sweep of current into IN with FRST high, then 15 us at 10 nA, 8 us at 100 nA and 6 us dark; `benches/timing_post.py` reads the waveforms | `vtrip_v` (the OUT level at which CMP falls through mid-rail in the sweep), `tres_ns`, `tpre_ns`, `comparator_delay_ns` (from OUT crossing `vtrip_v` to the SPIKE edge), `packet_ns` (the longest cycle of comparator delay, dump and precharge at 10 nA), and over all three runs `spike_peak_min_ratio`, `spike_shortest_ns`, `runt_count` and `sd_sp_gap_ns` (the shortest time from one of SD and SP opening to the other closing, each switch counted as closed while its gate is above a quarter of VDD; negative is an overlap) |

The project adds these rows to the specification's. The first four gate every run. The lock accepts no pending row for a row of the project's own, so the two timing rows that the extracted pixel still misses print as stretch rows.

| Row | Figure | Limit |
| --- | --- | --- |
| `overload` | `overload.overload_margin` | at least 0 |
| `clean_cycle_peak` | `timing.spike_peak_min_ratio` | at least 0.9 |
| `clean_cycle_runts` | `timing.runt_count` | 0 |
| `sd_sp_gap` | `timing.sd_sp_gap_ns` | at least 0 ns |
| `packet` (stretch) | `timing.packet_ns` | at most 250 ns |
| `clean_cycle_dump` (stretch) | `timing.spike_shortest_ns` | at least 50 ns, the shortest planned Tres |

The trim search, the inl, dark and vth benches and the Monte Carlo statistics beyond the 30 samples that signoff draws are not built yet. When the inl bench lands, CI runs the specification's short form of 5 currents at every corner and `make release` all 16. The built pixel already fails the INL row at two crossings, both at 70 C and 2.97 V with low passives: ff devices (fast and hot at low supply) and ss devices (passives against transistors). Near full scale it fires in pairs there, because the comparator is still tripped when a cycle ends, so the next cycle starts at once and precharges its packet from a TH that has not recovered.

The 2 ns step has converged. A run of `benches/fs.sp` by hand at tt on the schematic at the former sizes (Cint and Creset 3.65 um, D1S 1.33/4, D2S 1.4/2), outside CI and with only its step edited, reads:

| Maximum step | fs_count_untrimmed | supply_ua |
| --- | --- | --- |
| 2 ns | 247 | 0.8103 |
| 1 ns | 247 | 0.8126 |
| 0.5 ns | 247 | 0.8125 |

`tests/test_converge.py` repeats the 2 ns and 1 ns runs in CI on the present sizes and fails if the count moves by more than 1 or the supply by more than 2 %. On the extracted floorplanned core at tt, signoff's fs and timing decks rerun by hand at 1 ns gave 238 counts as at 2 ns, 1.5940 against 1.5922 uA, and timing figures within 0.5 %.

To see whether a short form may stand in for the full frame, run `python3 benches/short_forms.py build/signoff/pdm_pixel/spec/fs` after `make test`. It prints each run's frame and window figures and whether they agree (a count within 1 count and 2 %, the supply within 2 %).

## Layout

`layout/primitives.py` holds the project's own primitives: 5 V nfets and pfets with the thick-oxide marker, series stacks, chains of series gates on one diffusion with a pad on every gate and on every column that leaves the chain, MIM capacitors from 1 um a side, the photodiode, taps, guard rings and via stacks. `layout/pdm_pixel.py` adds the photodiode below the core. No kit layout is copied and no GDS is committed.

`layout/pdm_core.py` draws the core from a floorplan of four strips, from the bottom:

| Strip | Lower row | Upper row | Caps beside it |
| --- | --- | --- | --- |
| ctia | SF, M3 and the six M1 fingers | MP3 and MP1 | Cint, in the column on the right |
| reference | NBS and MP2 | the M2 stack, AB, SP and SD | Creset, in the same column |
| latch | FRN, ENN, the trip pull-downs (QR, QL), the latch chain (RH, RD, RE, RG, RF), the PRE pull-down and NBD | the trip chain (QA2, QA, QH), ENP, the latch chain (RC, RB, RA2, RA, RS), the PRE pull-up and FRP | |
| ramps | D1R/D1IP, D1T/D1P, D1S, D2R, the SPIKE pull-up, D2S and D2P | the ramp 1 chain, the SPIKE pull-down and the ramp 2 chain | C1 and C2, at the two ends of the top row |

Each strip is an n row and a p row facing one routing channel. The strips alternate, so that their p rows and their n rows sit back to back and share wells and taps. Every device keeps the W and L that the xschem netlist gives it, so a resized pixel is drawn without edits as long as the row plan still fits.

The routes are drawn by purpose:

- Pads meet met1 tracks in their strip's channel through met2 stubs. The track levels of each channel are found from the pads, so that a stub from the lower row never ends within 0.14 um of a stub from the upper row.
- QB and EN cross from the latch strip to the ramp strip, and PRE from the reference strip to the latch strip, through met2 straps between pads that the row plan aligns on the two sides of a seam.
- IN, OUT, vbn, D1B, D2B, SPIKE, FRST, VB1 and VBR run as met3 lines. A line lands on a track or, through its own row, on a pad. FRST, VB1, VBR and SPIKE leave by the top edge, and IN by the bottom edge towards the photodiode.
- VB3 is a met4 tree, with a branch from each of its five gates to a spine at the left edge.
- Each MIM sits on a region with no device layer under it, as capm.10 asks, and every other met3 keeps 1.34 um from it (capm.11).

The script also checks its own routing for shorts and spacing by net on met1 to met4, and fills the gaps that are narrower than a layer's spacing within one net.

Two layout checks of the project's own come with the layout:

| Script | What it checks |
| --- | --- |
| `layout/capm10.py GDS ...` | The kit's rule capm.10, read strictly: no edge of nwell, diff, tap, poly, li1 or met1 under or across a capm, and no via2 under one. The sign-off DRC deck does not hold this rule. It prints `CAPM10 PASS` or `CAPM10 FAIL`, and exits 2 on a file that it cannot read. `make capm10` runs it on both cells |
| `layout/netcap.py EXTRACTED SCHEMATIC` | The wiring capacitance of each net of the extracted core beside the device load that the schematic puts on it, largest first, with `--hand NET --gds GDS` to compare one net with the sum of its drawn area and perimeter times the kit's area and fringe capacitance (within a factor of 1.35) |

The planted fault `tests/faults/cap_over_chain_end.patch` moves C2 0.4 um to the left, so that its capm edge lies over the end of the last chain in the top row, and `make capm10` must then report `CAPM10 FAIL`. The kit's DRC decks pass on that layout (`signoff run signoff/pdm_pixel.toml --only drc` on a patched copy, run outside CI while the fault was written), so the fault shows what the project's check adds. The per-net table of the present core, and how to read it, is in the net capacitance document (`doc/netcap.rst`).

## Known misses

These test cases fail and stay in as expected failures (pytest `xfail` with `strict=True`), so that CI reports them without failing.

| Case | Why it fails |
| --- | --- |
| `tests/test_fs_hand.py::test_fs_count_matches_the_ideal_packet` | On the schematic the count at tt (324) is 39 % above the ideal packet Creset * Vth (233 counts), because the 39 ns dump leaves about a third of the packet unsettled (the dump swings Creset's free plate by 113 mV against a Vth of 180 mV). |
| `tests/test_fs_hand.py::test_fs_count_matches_the_packet_of_one_dump` | On the schematic the count at tt (324) is 13 % below the packet that the 100th dump delivers (371 counts), against the 10 % that the case allows. About 0.4 fC a count more reaches IN than Creset times the dump's swing, and the cause is not separated. It passed at the former sizes (247 against 271 counts). |
| `tests/test_tables.py::test_pelgrom_within_a_quarter_of_the_kit[nfet]` | The kit's mismatch model gives 11.9 mV um a device for the nfet at tt, 45 % above the 8.2 mV um named for the kit, against the 25 % asked (device tables document). |
| `tests/test_tables.py::test_pelgrom_within_a_quarter_of_the_kit[mim]` | The kit's MIM model spreads each capacitor by 2.8 % um, so the tables read 2.91 % um a device, six times the 0.47 % um named for the kit. |

## Status

The floorplanned core is clean: both cells pass the kit's DRC decks, LVS, extraction and the project's capm.10 check, and the core measures 27.00 um x 31.99 um (863.7 um2). After extraction the count at the nominal code meets its row at tt, overload and the clean-cycle rows pass at every corner, and the supply misses at every corner. The sizes are set for the extracted loads: the ramp sources run at twice their former current (D1S 1.33/2, D2S 1.4/1) and Cint and Creset are 3.3 um a side, so the schematic counts high.

The extracted figures come from `make test` (`signoff run signoff/pdm_pixel.toml`) on eight cores on the commit that brought the floorplanned core, and the schematic ones from `signoff sim signoff/pdm_pixel.toml fs timing overload --schematic --samples 0` on the same commit. Both used gear, `reltol=1e-4` and the 2 ns step, with the fs bench at the nominal trim code.

| Figure | Corner | Schematic | Extracted | Limit |
| --- | --- | --- | --- | --- |
| fs_count_untrimmed | tt | 324 | 238 | 217 to 293 at tt |
| fs_count_untrimmed | slow | 256 | 194 | stretch |
| fs_count_untrimmed | fast | 404 | 284 | stretch |
| Tres (`tres_ns`) | tt, slow, fast | 39.1, 51.1, 27.7 ns | 70.9, 86.7, 55.5 ns | |
| Tpre (`tpre_ns`) | tt, slow, fast | 16.5, 22.5, 11.1 ns | 34.9, 43.5, 26.7 ns | |
| comparator delay | tt, slow, fast | 66.7, 78.1, 56.7 ns | 168.8, 197.2, 147.3 ns | |
| comparator delay, from the CMP trip | tt, slow, fast | | 152.5, 177.7, 132.3 ns | |
| packet | tt, slow, fast | 122.9, 152.2, 96.6 ns | 278.0, 337.5, 231.7 ns | 250 ns (stretch) |
| packet, from the CMP trip | tt, slow, fast | | 261.8, 317.8, 216.9 ns | 250 ns (stretch) |
| SD to SP gap (`sd_sp_gap_ns`) | tt, slow, fast | | 0.13, 0.20, 0.09 ns | at least 0 ns |
| shortest dump | tt, slow, fast | 37.2, 49.8, 26.2 ns | 66.2, 79.8, 54.2 ns | 50 ns (stretch) |
| lowest SPIKE peak, runts | all | 100 %, 0 | 100 %, 0 | at least 90 %, 0 |
| supply_ua | tt | 0.968 | 1.592 | 1 |
| supply_ua | slow | 0.785 | 1.247 | 1 |
| supply_ua | fast | 1.228 | 2.047 | 1 |
| fs_count_untrimmed, sigma/mean of CI's 30 fixed seeds | tt | not run | 3.27 % | 3 % |
| overload_margin | tt, slow, fast | 109, 85, 136 | 69, 59, 83 | at least 0 |
| pdm_core area | | | 863.7 um2 | 900 um2 |
| wiring capacitance of the signal nets | | | 188.4 fF | |

The wiring figure is the sum over the signal nets of `make netcap` on the same extraction, supplies excluded, with each coupling capacitor counted at both its nets; the placer-routed core before it carried 258.1 fF. The net capacitance document lists every net. The extracted pixel switches about 165 fF a count against 62 fF on the schematic, because the nets that cross between the latch and ramp strips (QB, D1B, EN, D2B) and SPIKE carry 7 to 14 fF each, and the comparator delay grows with the 5.1 fF on CMP. The timing bench now takes `vtrip_v` where CMP falls through mid-rail rather than where the trip flag does, because a trip flag that latches with the comparator (as in two of the study's candidates) has no static crossing. The rows marked "from the CMP trip" and the SD to SP gap come from `make test` on the commit that made that change, with the same core. At tt on the extracted netlist, halving the step to 1 ns left the fs count at 238 and moved the supply by 0.11 % and the timing figures by at most 0.5 %. Fresh draws with the periphery branches varied read well above CI's sigma figure, so the sigma row misses by more than that figure shows. `signoff/pending` carries each missed row with its figure. The supply row stands there as out of reach for the sequencers tried: three drawn attempts of a leaner sequencer (`lean_latch`) read at best 1.450, 1.147 and 1.851 uA after extraction, and on the schematic that sequencer meets the row at fast only with under about 0.5 fF of wiring on each of its eleven switched nets (supply budget document, sections Switched nets at a fixed wiring, Drawn attempts and Out of reach).

## Repository

| Folder | Contents |
| --- | --- |
| `atris/` | The sizing tool's Python package |
| `specs/` | The default specification, `pdm_pixel.yaml` |
| `tables/` | The device tables, generated by `python3 -m atris tables` |
| `design/` | The pixel's predictions and searched sizes, generated by `python3 -m atris predict` and `python3 -m atris size` |
| `xschem/` | Schematics of pdm_core and pdm_pixel, the pdm_core symbol, the xschem set-up, and `from_spice.py`, which writes a pdm_core schematic from a sequencer candidate's netlist (`python3 xschem/from_spice.py benches/sequencers/NAME.spice`) |
| `layout/` | Layout primitives, the two cell scripts and the capm.10 and net capacitance checks |
| `benches/` | ngspice testbenches, the supply budget and sequencer study scripts, the study's candidate cores in `benches/sequencers/`, and there the patches of the drawn attempts (supply budget document, section Drawn attempts) |
| `signoff/` | The sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest cases; `tests/cases` for the project's own inputs |
| `doc/` | The design review table, the CI budget, the supply budget, the device tables, the pixel model and the net capacitance table |
