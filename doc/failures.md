# Design failures

Each entry is a failure met while the filter was built, with its cause and the fix. All were met on 2026-12-25, and none of their figures is from the model. Figures come from single testbenches run with `signoff sim` at one corner, from `make cells`, or from block runs made while sizing (named where they are not kept in the repository). Up to the entries on the drawn resistor array, they are from the schematic with estimated wire loads. The three entries on the array come from its layout through `signoff run` and `signoff sim` on `signoff/rarray.toml`. From then on, each entry says whether its runs had the array extracted or the whole filter on the schematic.

## Search lost at code 32 (AC operating point)
The first whole-filter function run reported `AC operating point failed` at code 32, the first code of the search, and the search went on with an empty corner frequency. The operating point had started from all nodes at zero, where the OTA bias diodes and the CMFB loops have several solutions to wander through. The fixture now sets `.nodeset` on the summing nodes, the OTA outputs, the OTA bias diodes and the gate nodes, and the bench driver fails on any `failed!` measure or failed operating point, so a lost point stops the run.

## Gate node pole below 1 MHz
The architecture asked for the gate node's pole near 1 MHz. With R_h = 1 Mohm and at least 100 um^2 of channel per cell, the two channel gates alone (0.42 pF per cell) hold the pole under 750 kHz, and the array gives 648 kHz at tt and 422 kHz at ff_cold. The pole is kept: at 20 kHz the gate follows its ends within 0.02% in amplitude and 0.4 deg in phase, and the injected current loses 0.05%.

## Cell comparison against a partner held at vcm
The first cell comparison held the other cell of each gate node at vcm. The gate node then follows only half of the measured cell's own average, the quadratic term is half cancelled, and the cubic ratio came out at 2.14, under the 3.2 at which the architecture splits the cells. In the filter both cells of a node carry the same voltages (exactly for R_Q with R_2, in the pass band for R_in with the opposite R_fb). With the partner driven alike the ratio is 5.17, so the cells stay whole. `benches/cell_compare.spice` prints both set-ups.

## CMFB loop cannot be opened at the OTA pins
The CMFB senses the outputs through rhigh inside the OTA cell, so a same-sign break at the output pins leaves the CMFB loop closed and reads a loop gain of -69 dB. The `stability` bench opens it at the CMFB amplifier's output instead, in a copy of the OTA whose load gates are moved to a second net, and the bias block's loops the same way. The bench is therefore a command (`benches/probes.py` writes the copy into the run folder) rather than the plain deck of the architecture's table.

## Pedestal dead at ff_cold and ss_cold
In the first cut of the bias block, the common-mode copy `cm` could settle with the replica reversed at ff_cold, code 8, with `cm` at 0.84 V and the pedestal off. A 0.2 uA pull-up into `cm` (`XMcp`) removed that state, but the whole filter then found another one at ss_cold, code 15: the pedestal converter off, `iped` 0.2 V below vdd and the gate nodes at V_c = 0.25 V, where the 2 Mohm rhigh paths carry the filter at 12 kHz. The replica had been fed 16 nA, so its gate could sit below `cm`. In the second cut the replica is fed 0.4 uA from the reference, every amplifier tail comes from `iref`, and both the pull-up and the replica current flow into `cm`, so no zero-current state is self-consistent. An operating point with no start values and a supply ramp reach the same state at all five corners and codes 0, 15, 32 and 63.

## Plain copy beside the filter
With the plain-cell copy and the filter in one deck, every operating point of the gate-voltage search failed Newton, gmin and source stepping and took ngspice's transient fallback, about 20 s each, and compare ran for 9 minutes. The plain copy has no mismatch draw to keep, so it now runs in a second ngspice process (`benches/compare_plain.spice`) that takes the filter's corner frequency from the first. Its bias outputs sink from copies of the DAC's input diodes rather than floating.

## Pedestal from the replica alone spread too far
A replica at one current density, used alone as V_rep, spread 63 mV or more against the cell's V_t across the five corners, twice the 30 mV that the step budget allows. The pedestal is taken near threshold and scaled by 7/6 with 22 unit currents added, which brings the spread to 26 mV.

## DC gain from large-signal operating points
The first `dc` testbench took the gain from three operating points at 0 and +-25 mV differential. Under mismatch at ss_cold several of those operating points converged only through ngspice's transient fallback, and four of 30 samples read -1.0 to -2.6 dB where the small-signal gain of the same sample is -0.13 dB. The gain is now the AC gain at 1 Hz around the zero-input operating point, which also gives the offset.

## DC gain moved by the output common mode
With the first OTA, the `dc` testbench at tt (`signoff sim`, schematic, 30 samples) gave DC gains from -0.36 to -0.02 dB, all negative. The cells of a gate node share one gate, so a cell whose ends sit lower than its partner's gets more gate drive. The input cell and the feedback cell on a node differ in common mode by half of the input-to-output common-mode difference, and at tt the cell conductance moves 0.46%/mV with its gate drive (V_ov near 0.22 V), so each millivolt of output common-mode error costs 0.02 dB of gain. Four samples rerun with the common modes printed showed exactly that: -16.2 mV gave -0.36 dB and +0.6 mV gave -0.02 dB.

The first CMFB amplifier had 40 uS of transconductance, so a 1% error in the first stage's load currents moved the output common mode by 5 mV. An operating point of the OTA alone in unity gain, over 30 seeds (schematic, run outside the project), settled its output common mode 4.9 mV low with a sigma of 6.5 mV. The CMFB pair now runs at 20 uA per side with w/l = 24 (about 0.3 mS), and the diode and loads have longer, narrower channels that keep the CMFB gate pole high. The same OTA-alone run then gives 1.4 mV low with a sigma of 1.9 mV, with the differential offset sigma unchanged, and the `dc` testbench at tt gives -0.12 to +0.02 dB. The common-mode phase margin went from 66 to 65 deg at tt.

## Dead filter read as a testbench error
With the pedestal cut, the filter passes nothing (-117 dB at 100 kHz), the search's corner measure found no -3 dB point and failed, and the `function` testbench stopped with an ngspice error. A testbench that crashes tells nothing about the circuit, so the planted fault was not a catch. The search now takes a response with no -3 dB point below 3 MHz as a corner above the range, and `function` goes on at the end of the range when the search fails. The dead filter then reports its 100 kHz gain and no rejection, and row function_tt fails.

## Array substrate read as untied
The first GDS of the drawn array failed LVS with every device body on a net called `untied_substrate` and port vss on a net of its own, and DRC reported Pin.e on the vss pin. The pin was a 0.2 um square on the tie ring, whose Metal1 is 0.16 um wide, so the label did not attach to the ring. Every port of `layout/rarray.tcl` is now a point label on its wire, and LVS matches 144 devices and 21 ports.

## Ratio testbench lost its figures between analyses
The first `ratio` testbench computed the conductances after the DC step and printed them after the four AC runs, and every run stopped with `RHS invalid` errors. Each ngspice analysis opens a new plot, and the vectors of the earlier ones are out of reach there. The figures are now carried in control variables, and the pole measures start from -1 so that a measure that fails leaves a value that the testbench refuses.

## Array testbench without a supply
signoff refused the first `ratio` deck because it never used `{vdd}`, which the corners of row cell_ratio set. The tuning current of the filter comes from the DAC's PMOS sources on vdd, so the testbench now feeds its four gate node currents from a vdd source and prints the headroom left above the highest gate node.

## Pedestal amplifier in triode at ss_hot
The pedestal amplifier's output device `XMpa2` drives the gate of the pedestal converter `XMp`, so its drain sits one V_sg of `XMp` and the degeneration drop below vdd, while its source sits one V_gs below the replica gate (near 2.0 V). With the bodies of `XMp` and its copy `XMp2` at vdd, the `tune` testbench at ss_hot (code 48, schematic) found `XMpa2` at V_ds 0.146 V against V_dsat 0.154 V, and at ss_cold 12 mV from triode. The little loop gain left let `p_top` settle 6.5 mV from `rep_g` at ss_hot.

The bodies of `XMp` and `XMp2` now sit on their sources. Their sources are about 0.5 V below vdd, so the threshold falls by 0.20 to 0.22 V and `p_gate` rises by as much. The copy carries the same connection so that the two still match. `p_top` now settles within 3.3 mV of `rep_g`, and the pedestal current rises by 0.1% at tt, which moved the nearest code's corner frequency at tt from 302.4 to 303.5 kHz and the nearest code by one at ss_cold, ss_hot and ff_cold. The `tune` testbench prints the least saturation margin (V_ds less V_dsat) of the block's amplifiers and converters as bias_margin_mv and names the device in its log.

| Corner | Before | After |
|---|---|---|
| tt | 211.8 mV (XMsn2) | 211.9 mV (XMsn2) |
| ss_cold | 12.5 mV (XMpa2) | 93.9 mV (XMsn2) |
| ss_hot | -8.1 mV (XMpa2) | 204.1 mV (XMp) |
| ff_cold | 233.0 mV (XMsn2) | 233.1 mV (XMsn2) |
| ff_hot | 336.1 mV (XMpt) | 336.8 mV (XMpt) |

`XMpa2` itself keeps at least 227 mV at every corner, also with the supply at the other end of its range (operating points of the filter at code 24 with the supply at 3.0 and 3.6 V, run outside the project). The least margin after the change is that of the vcm copy's mirror output `XMsn2` at ss_cold, which the change does not touch. The phase margin of the bias block's loops at tt went from 83.6 to 80.6 deg.

## DC gain moved by the input common mode
With the OTAs referred to a vcm pin, the DC gain followed the input common mode at 0.020 dB/mV (tt, code 23: +0.35 dB at 0.98 V, -0.45 dB at 1.02 V), because an input cell's ends sat at the driver's common mode while its partner on the gate node sat at vcm. The OTAs and the replica now take their reference from the input common mode, sensed by two rhigh strings (`spice/cm_sense.spice`), and the vcm pin is gone. The `dc_range` testbench at tt (`signoff sim`, schematic) then gave -0.047 dB at both 0.975 and 1.025 V.

## THD under mismatch at ff_cold
Ten fixed seeds of the `thd` testbench at ff_cold (schematic) gave -50.3 to -67.9 dB, four of them above -55 dB, each HD2-dominated. The output common mode carried a tone at 20 kHz of up to 1.4 mV, left by the mismatch of OTA2's common-mode sense strings, whose four 0.5 um wide segments per side each carry 2% of width error alone. The feedback cells' conductance follows their common mode through the body effect, most strongly at ff_cold's low overdrive, so the tone times the signal is differential HD2. Rerunning one sample with the kit's mismatch switch off on the sense resistors alone dropped the tone to 0.01 mV.

The sense strings are now sixteen 2 um by 85 um segments per side. Ten seeds at ff_cold (`signoff sim ... thd --corner ff_cold --samples 10`, schematic) then gave -56.4 to -68.3 dB with the output tone at 0.15 mV or less. After the input common-mode sense was added the ten seeds, drawn anew, gave -58.8 to -70.4 dB.

The worst remaining sample (-56.4 dB, HD2 -56.6 dB) hardly moved with the code (-55.9 dB at code 9, -57.5 dB at code 14), and its output tone alone accounts for about -72 dB. The summing nodes x1 carried a 20 kHz common-mode tone of 0.8 mV there, against none in the nominal circuit. The x1 common mode is set by the cells alone, so their mismatch turns the differential signal into a common-mode tone at x1, which reaches HD2 through the same body effect. Single deliberate errors in the nominal circuit at ff_cold, code 11, each gave HD2 of -79 dB or less: 0.5% in one leg of a cell, 1% of width in one cell or one half-cell, 1% in one DAC output, 2% in one side of either OTA's pair or output stage. Holding the x1 common mode with a clamp made HD3 15 dB worse in an earlier run, and larger cells would lower the gate node's pole and change the drawn array, so this path is left as it stands. Its tone is printed as x1cm_mv, and `make thd-mismatch` records its spread.

## Switching off one block's mismatch redraws the others
Runs of one sample with the kit's mismatch switch (mm_ok=0) off on one block moved figures of blocks that were left alone, for example the V_c difference of the gate nodes with the OTAs' mismatch off. The switch skips the draws of those devices, so every device evaluated after them takes another draw. A single-block figure from such a run is indicative only, and the causes above were checked with deliberate single errors in the nominal circuit.

## DNL from the whole filter
The first DNL testbench stepped all 64 codes through operating points of the whole filter and took about two minutes for each sample. The DAC's linearity does not depend on the OTAs, so `benches/dnl.spice` now runs the bias block, the DAC and the array with every cell end held at 1.0 V (`benches/fixture_dac.spice`), about 50 s for 64 codes.

## Extracted array three times slower
With the array's extracted netlist in the filter, the `dc` testbench at tt took 60 s against 18 s on the schematic, and a whole sign-off run would have taken about 45 minutes. The extraction leaves the body of each of the 132 rhigh segments on a net of its own, joined to the rest only by capacitors and held at DC by a 1e15 ohm resistor, and every operating point of the search went through gmin stepping on those nets. The filter's configuration now gives ngspice `rshunt=1e12`, a 1 Tohm shunt on every node. The same deck then took 15 s, and its DC gain moved by 2e-5 dB.

## Common-mode phase margin at ss_hot
After the wide sense strings and the input common-mode sense went in, the common-mode phase margin (row stability_cm) moved from 62.5 to 55.8 deg at ss_hot, and from 64.7 to 71.1 deg at tt (signoff run of 2026-12-25 on commit 52066a7, schematic with the extracted array). The sixteen 2 um wide segments per side carry about 0.25 pF of body capacitance, which the 0.2 pF bypass capacitors no longer outweigh at high frequency. The row is met at every corner, and the bypass capacitors are left as they are so that the sampled runs below stay valid for this circuit.

## Model corner frequency sloped against the transistors
The first model took every cell as the block run's conductance with all cell ends driven together, and gave the gate node's two rhigh legs to every cell. Against the filter at tt (model bench, array extracted) its corner frequency ran from +1.7% at code 16 to +0.9% at code 28. The input cell and the crossed feedback cell of one side share their gate node with the opposite side's pair, and in the filter the legs' currents into each summing node cancel between the two nodes, so these cells are channels alone in the differential signal. The damping and second-input cells carry the same voltages as their partners, and keep their legs. The block runs now drive the input and feedback pairs in opposition, which holds their gate nodes still and reads the channel alone, and the slope went.

## Model corner frequency 1.2% low
With the legs shared out correctly, the model still read 1.2% low at every code at tt. Per-cell currents probed in the filter showed a lagging part in every cell near the corner frequency, the channel's own charge and the gate node's pole, worth -90 fF across an input cell and -35 fF across a damping cell. The block runs now read each cell's capacitance at 300 kHz in both drives, the model carries them as C_IN and C_Q, and the error fell to within 0.8% at all five corners.

## Conductance law for weak and strong inversion
A square law with mobility reduction fitted the block runs' cell conductance against control voltage within 0.7% at tt and 0.9% at ff_cold only with a negative slope factor, because the cells work near moderate inversion at the low codes. The model now takes the overdrive as 2 S ln(1 + exp((V_c - V_T) / 2 S)), which passes from weak to strong inversion, with a THETA term that comes out negative (the conductance rises faster than the overdrive) at the cold corners. The law fits within 0.24% at every corner.

## Output noise over the stretch goal at the hot corners
The stretch row noise (60 uVrms from 1 Hz to 300 kHz) read 65.3 uVrms at ss_hot and 66.7 uVrms at ff_hot with C1 = 7.5 pF, C2 = 15 pF and 6.8 um cells. A `.noise` run of the filter at ff_hot, code 24 (array extracted, made by hand from the model bench's header and netlist at commit c0049b6), split the output noise by device. Of ngspice's per-device figures, the cell channels give 65%, OTA1's input pair 14% (about half of it flicker), the DAC's sinks on the summing nodes 10%, OTA1's loads 4%, the cells' rhigh legs 4% and OTA2 3%. Those figures add to more than the total, because each device's figure includes its correlated drain and induced-gate noise. Halving OTA1's flicker and the sinks' noise would remove about 8% of the noise power, which gives about 64 uVrms. The channels' share falls only with more integrating capacitance at the same corner frequency, so the stretch goal at 125 C needs about a quarter more capacitance and cell conductance, which means a new cell size and a new array layout.

Attempt 1, kept: C1 from 7.5 pF to 10 pF and C2 from 15 pF to 20 pF per side (four and eight units), and each cell's two transistors from 6.8 um to 9 um wide, so the conductance keeps its ratio to the capacitance and every corner keeps its code. The rhigh legs, DAC and OTAs are unchanged. With the array from its schematic and the bias block's replica still 6.8 um wide, `signoff sim` of `noise` gave 58.3 uVrms at ss_hot and 59.3 uVrms at ff_hot, and `tune`, `thd` and `stability` at the five corners held every row (THD -67.5 dB at ff_cold, common-mode phase margin 55.4 deg at ss_hot). The array's layout script now takes the channel width as a parameter, and the gate node's pole on the extracted array fell from 422 kHz to 307 kHz at ff_cold. The replica of the cell in the bias block (`Mr1`, `Mr2`) then took the cells' 9 um width at the same 0.4 uA feed, so it keeps the cell's geometry; its lower current density lowers the pedestal a little, and `signoff sim` of `tune` moved the nearest code from 23 to 25 at tt and to 51 at ss_hot, with the bias block's least saturation margin at 212.9 mV (tt) and 216.8 mV (ss_hot). In `.ci/run` of commit c1c8c82, with the array extracted, the noise read 58.3 uVrms at ss_hot and 59.3 uVrms at ff_hot, and every row was met. The change cost some THD under mismatch: `make thd-mismatch` at c1c8c82 gave a worst sample of -56.3 dB at ff_cold against -57.5 dB before, with 20 of 30 samples there above -65 dB against 14 (`doc/runs.md`).

## Operating points that took nine seconds each
With the wider cells, `.ci/run` of commit ecfa9d5 passed but took 2048 s, over its 30 minutes; the `dc` bench's 150 mismatch runs took 7100 s of the 12500 s of simulation. Each operating point took about 3200 Newton iterations: Newton from the nodesets, dynamic gmin stepping and true gmin stepping all ended in NaN at the first iteration, and only source stepping then converged. With the OTAs' rppd zero resistors replaced by ideal resistors in a copy of the deck, dynamic gmin stepping completed, and the NaN was put down to those resistors' model. That was wrong (see the entry on operating points without limiting below): the rppd resistors are not the cause. The fix then was `gminsteps=0 noopiter` in the filter's simulator options, which goes straight to source stepping: one `dc` run (tt, seed 2, one thread) took 20.9 s against 95.6 s, with the same code and figures within 3e-5 dB and 1e-5 mV. At ss_cold and ff_cold with seed 3, source stepping fails as well and ngspice falls back to its transient operating point, as it did before the change; the figures of those runs agreed with the earlier ones to the same digits.

## Inputs carried to the supply with no driver
With the inputs held only by 1 Tohm until a driver connected at 40 us, `benches/startup_undriven.spice` (`signoff sim` at tt, code 32, array extracted) read the input common mode at 3.19 V when the driver arrived. The common-mode reference `vci` is sensed from the inputs, the OTAs put their outputs there, and the cells carry that level back to the inputs, so nothing holds the loop's common mode, and the tuning current that leaves the input cells towards the pins lifts it. A weak pull of `vci` alone cannot hold it: the input cells' share of the tuning current lifts the inputs about 70 mV above `vci`, and a 20 Mohm pull leaves the loop a gain of 0.98, which turns those 70 mV into volts. Each input is now held near 0.3 vdd by an rhigh divider of about 100 kohm Thevenin in `cm_sense`. A 200 kohm divider left 1.49 V at ff_cold, code 63. With 100 kohm the highest pin before the driver connects is 1.30 V at ff_cold, code 63, and 1.15 V at tt, code 32. The 100 ohm driver sees 100 kohm beside each input, 0.009 dB of gain, and the divider's noise current reaches the output through the 100 ohm source only.

## Tone injector that stalled the transient
With the first injector in the whole filter, every transient that turned the tones on stopped with `timestep too small` at node `iref` within 0.2 to 18 us of the enable (`signoff sim` of `autotune` at tt, and a deck of fixed tone sequences, array extracted). Four enable switches sat in series between the steering switches and the summing nodes, so the steering switches' far nodes floated while the injector was off, and one of them sat at -0.28 V when the sources came on. Removing the high-tone group, the low-tone group or the enable switches each cleared it, and with the bias block's resistors or the OTAs' zero resistors replaced by ideal ones it stayed. The steering switches now tie straight to x1p and x1n, so no node floats while the injector is off. The leakage into x1 with the injector off rose from 0.19 to 3.0 uV of equivalent offset at ff_hot (`inject` testbench).

## Logic edges and the co-simulation
Three faults of the co-simulated search were met in `signoff sim` of `autotune` at tt. With the logic's outputs given 1 ns edges by their bridges, the injector's enable still stalled the transient, while 5 ns edges ran through, so the bridges use 5 ns. The first bench took the nearest code by the usual search after the transient, which reloads the circuit for every code, and d_cosim loaded Icarus a second time with no ports (`mismatched XSPICE/co-simulator input counts: 10/0`), so every later AC run failed. The pins are now handed from the bridges to static sources by `alter`, and the search sets the code by `alter` in this bench. Last, ngspice steps back in time when it rejects a step that crossed an event, and Icarus reports each such step as a time reversal. All 438 of the first run fell on falling clock edges, where the logic does nothing, so `benches/run.py` accepts those and fails a run with one anywhere else.

## Operating points at the cold corners
With the thirteen level shifters in the filter, source stepping no longer reaches the operating point at ss_cold and ff_cold, at any code, and in about a third of the mismatch samples at tt (the first `.ci/run` with the search, commit 489aeb2). The same operating point at ss_cold, code 26, converged by source stepping in 1.6 s with the shifters replaced by comparisons in a test copy. With a shifter that has no latch (a mirrored pull-up, in a test copy), with the node shunt lowered to 1e9 ohm, with more source steps, with gmin stepping and with nodesets on every latch node, it still failed, so the cause was not settled then. ngspice then falls back to a transient operating point. Its default 100 ns step stalled at one code at ss_cold. With 10 ns over 10 us, the sign-off run of commit 489aeb2 stalled on the second operating point of the `dc` bench at ff_cold, sample 28, code 16, after the first had converged. The configuration now sets 5 ns over 10 us (`optran` in `signoff/orrery_tune.toml`), which reached that point in a rerun of its deck (gain -0.091 dB). A supply ramp in the transient operating point gave a wrong point there (-28.7 dB). Each transient operating point takes ten to twenty times as long as source stepping, and a `dc` sample at the cold corners went from about 20 s to 2 to 5 minutes, so the sign-off run is far over its 30 minutes.

Cause, found after that run: source stepping scales every independent source, the logic's supply and the code with vdd. A DC sweep of one shifter alone with all three scaled together (ss_cold) shows the fold: while the code is below the input transistors' threshold (up to about 0.7 of full scale) the latch already holds on its PMOS pair, on the branch that carries on from the state where both sides were equal, and at about 0.72 it flips to the state the input asks for. The continuation has no path through the flip, so the stepping fails. In the whole filter the up-shifters alone, or the down-shifter alone, were enough to make it fail, and with all of them replaced by ideal comparisons it converged in 3.9 s. The fixtures now give the logic's supply and the code as B sources, which source stepping does not scale: the logic's supply is min(vdd, dvdd) and each code pin is that supply times its bit. The circuit is the same, and so is its operating point at full supply. In `signoff sim` of `dc` with four samples at each of the five corners, 5 of 220 operating points fell back to the transient one, against 1115 of 1650 in the sign-off run of 489aeb2, and a sample at ss_cold took about 55 s of one core. The fix is not complete: in the nominal runs at tt every operating point of `function`, `noise` and `tune` still falls back (10 of 10 each), and half of them at ss_cold, where the earlier fixture converged at tt. The transient fallback and its 5 ns steps stay in the configuration for those.

The sign-off run of that fixture (`.ci/run` of commit f1595c1, 97 minutes) still had 146 of 1650 operating points of `dc` fall back, 82 of 330 at tt, and 42 of 140 in `stability`. One tt sample's point converged with the up-shifters replaced by ideal comparisons, and also with the comparator removed, so the shifters' latches were still at fault: at the lowest supplies neither input transistor conducts, the latch's two sides are equal, and the stepping most likely passes close to a symmetric point where the circuit's Jacobian is nearly singular. The load that pulls the latch towards out low (Mp1) is now twice as wide as the other, so with no input drive the latch rests with out low, which is also the state of every control at rest. In `signoff sim` after the change, 4 of 110 operating points of `dc` fell back at tt (ten samples), none of the 28 of `stability` and 10 of `tune` at tt, and 1 of 88 of `dc` at ss_cold and ff_cold (four samples each); `noise` at ss_cold still fell back 6 times in 10. The shifter's testbench, run by hand at the five nominal corners, gave 0.84 to 1.63 ns rising and 1.12 to 2.36 ns falling, and a skew of at most 1.32 ns (ss_hot) against 1.45 ns with equal loads.

## Decision testbench stopped with the comparator swapped
In `.ci/run` of commit f1595c1 the planted fault comparator_swap did not count: at ff_cold its `decision` run stopped with `timestep too small` at node iref, 5.45 us into the first comparison, so the row gave no value there instead of failing. The stop sits on a falling edge of the high tone (slot 16; with 10 ns largest steps it moved to slot 4, 2.11 us), and it moves with any change to the netlist: the same deck without the fault ran through in the sign-off run, stopped at the same 5.45 us once gmin was raised to 1e-10 S, and with that gmin the faulted deck ran through. A 2 pF capacitor on iref did not clear it. The testbench now reruns a stopped transient once with 20 ns largest steps, and `benches/run.py` accepts one stop for each such rerun and fails on any other. The cause inside the injector or the bias mirrors is not found. The whole-circuit testbench met the same stop at ff_cold, seed 2, 27.1 us into the search (`doc/runs.md`); it cannot rerun its transient, since d_cosim loads Icarus once per process, so that run gave no figure.

## Nearest-code search that simulated codes twice
The first search bisected on the AC -3 dB frequency and then simulated the two codes around the target and the far neighbour of the nearest one, so it took nine AC runs for seven codes, and each run started a new operating point (codes 32, 16, 24, 28, 26, 25, 25, 26, 27 in a `dc` run at tt). `benches/search.control` now keeps every code's corner, takes its second trial from a typical slope and then secant steps inside the bracket, and never runs a code twice. `signoff sim` of `tune` at the five corners gave the same nearest codes and figures in four passes (five at ff_cold), and `dc` at tt with seeds 1 to 4 and at ff_cold with seeds 2 to 4 the same codes and figures in four or five.

## Every code began with a reset
Each pass set the code by `alterparam` and `reset`, and ngspice parses the whole deck again on a reset, 1.1 s at tt. The code is now set by `alter` on six bit sources (`vbit0` to `vbit5` in the fixtures), so the circuit and its mismatch draw stay loaded. A `dc` run at tt, seeds 1 and 2, then took 20 s and 22 s of one core with the same figures (within 2e-5 dB of the runs with a reset per pass).

Two faults came with it. The plain copy's gate search in `compare_plain` first set the gate by `alter` while the transient that followed still began with `reset`, which drops every `alter`, so the plain copy ran at its default gate and `thd_gain_db` read 25.12 dB at tt against 23.85 dB. The input amplitude is now set by `alter` on the sine sources as well, so no bench resets after its search. In `tune` the search's `save outp outn` then also held for the operating point after it, and the margins' internal nodes were missing, so ngspice reported an invalid expression. The testbench now clears the save list before that point.

## Code bits scaled by source stepping
With the code pins given as dvdd times a bit source, source stepping scaled the bits with vdd and met the level shifters' fold again: in `signoff sim` of `dc` at ss_cold with seeds 1 and 2, dynamic and true gmin stepping failed at every code, source stepping failed too, and all five operating points of each sample fell back to the transient one (176 s and 129 s of one core). A bit now counts as set at any level above zero, so the pins follow dvdd alone as before, and the same samples reached every point by source stepping with no fallback.

## Newton followed by source stepping alone
Leaving gmin stepping out (`optran 1 0 1`) was tried in `signoff sim` of `dc` with seeds 1 and 2 at tt, ss_cold and ff_cold. Source stepping then failed on 1 of 5 points of each tt sample, 4 of 5 of the second ss_cold sample and every point of both ff_cold samples, all of which fell back to the transient operating point, and the fallback moved the tt corner from 300840 Hz to 300944 Hz at code 26. The order stays Newton, dynamic gmin stepping, true gmin stepping and source stepping.

## A looser tolerance for the search's transients
With `reltol=1e-3` in place of 1e-4, one comparison period of the `decision` testbench at tt (code 17) took 172 timepoints against 2585, but it stopped with `timestep too small` at node iref 2.11 us into the period, on a high-tone edge. The tolerance stays at 1e-4. At 1e-4 the period takes 9174 iterations in 66 s, 5.7 ms of device evaluation each, and 680 of its 2585 timepoints are rejected by the truncation error; a larger iteration limit (`itl4=40`) changed nothing.

## Operating points without Newton limiting
PSP103 and r3_cmc run as OSDI models with no Newton limiting, so from the fixtures' sixteen nodesets Newton ends in NaN at the first iteration (tt, seed 8, code 25, with gmin and source stepping off: every node NaN after one iteration), and every operating point takes dynamic gmin stepping, 584 iterations and about 4 s of one core at tt. The rppd resistors are not the cause, against the entry on operating points that took nine seconds each. Runs on a test copy of the design, none of it in the filter as committed:
- Dynamic and true gmin stepping fail at ss_cold on some samples because the OTAs' common-mode reference comes from the input through the 0.93 Mohm sense strings, and the added gmin drags it down. With an ideal 1.0 V on the OTAs' reference, dynamic gmin stepping completed in 845 iterations. A DC sweep of that reference from 0 to 1 V was smooth, so the circuit has no fold there.
- Source stepping fails at ss_cold on some samples. A sweep of all sources together showed steps in the bias block near vdd = 0.5 V.
- The pedestal converter alone, with ideal inputs, fails Newton from zero in a limit cycle, with p_gate thrown above vdd while its input pair is saturated. A 3 Mohm resistor from p_gate to p_d1 let it converge in 97 iterations, and 10 and 30 Mohm did not; it was dropped because it lowers the loop gain.
- Code shifters that hold no state let Newton converge from nodesets of another code. A first one, an NMOS against a PMOS mirrored from the DAC's unit current, threw its inner node to 330 V at the first iteration with its bit low. One with an rhigh pull-up of about 1 Mohm to vdd converged, and with about 200 nodesets fitted over vdd at each corner Newton reached every point of `dc` at five corners with four samples in 42 to 87 iterations, about 1.8 s each at tt. It draws about 3.3 uA for each high bit at code 63 and moved the power at tt from 2.22 to 2.28 mW. It was not taken into the filter then, and the entries below take it in.

Until the entries below, the filter reached its points by gmin stepping and, at ss_cold, by source stepping after both kinds of gmin stepping failed (about 25 s each). In `.ci/run` of commit 37a1f1a, 7 of the 150 `dc` samples (four at ss_cold, three at ff_cold) fell back to the transient operating point on 1 to 6 of their points, and row op_fallbacks was missed.

## The NaN at iref, and nodesets without the pins
The NaN at the first Newton iteration comes from the reference pin. iref is fed by the testbench's 10 uA into the bias block's input diode, and no fixture gave it a starting value. From nodesets on every node inside the filter, written from the filter's own operating point at the same corner and code (tt, code 32), Newton still failed 300 of 300 iterations in a test deck (schematic, run by hand and not kept, as are the other runs of this entry). With the same nodesets and the testbench's pins (iref, the inputs and the outputs) added, it converged in 19 iterations. iref alone, with the fixture's sixteen nodesets, was not enough: Newton failed, and the transient fallback then took 35000 iterations. At ss_cold, code 32, Newton also failed with the nodesets of the OTAs, the DAC, the injector or the comparator left out, each block on its own, so the nodesets cover every block outside the array and the sense strings.

## Nodesets that followed one code
Nodesets taken at code 32 gave Newton's method no start at the search's other codes. In `signoff sim` of `dc` at ss_cold, Newton failed at four of the five codes, gmin and source stepping failed after it, and two points fell back to the transient operating point. The nodesets are now fitted on the code bits at each corner (a constant and one step for each bit, from operating points at codes 0, 1, 2, 4, 8, 16, 32 and 63), and the search sets the code by parameter and reset, so the nodesets follow it. The fit's largest error at code 27, which it was not fitted on, was 11 mV at tt and 2 to 51 mV at ss_hot, ff_cold and ff_hot, on the DAC's switch nodes, and 214 mV at ss_cold, whose points came from the transient fallback (next entry). The up-shifters of the code no longer hold a state of their own (`shift_code`, an input transistor against a 1 Mohm pull-up), so each code has one operating point. With both, `signoff sim` of `dc` at ss_cold and ff_cold, 30 samples each, reached every operating point by Newton's method with no fallback, 28 s of one core for each sample against 100 to 400 s, and the worst DC gains were those of `.ci/run` of commit 37a1f1a (-0.158 dB at ss_cold, -0.179 dB at ff_cold).

## Operating points at ss_cold for the nodesets
At ss_cold every operating point of the `operating` testbench, which writes the points that the nodesets are fitted on, falls back to the transient operating point, and the injector's switch nodes, with every switch off, settle anywhere between runs (up to 1.1 V apart). `tools/nodesets.py` gives each node that the fit misses by more than 50 mV its median over the codes, 43 nodes at ss_cold and none at the other corners. The nodesets only set the starting point, and Newton's method then converges on the circuit's own operating point.

## Each nodeset costs an iteration's time
With 643 nodesets one Newton iteration takes about 70 ms against 5.7 ms without, because ngspice scans the matrix for every nodeset in each iteration that holds it. An operating point now takes 1.2 to 1.9 s of one core, 17 iterations, and a search pass about 5 s, of which 1.6 s is the reset (hand runs of the `dc` deck at tt and ss_cold, schematic). Not fixed: leaving out any one block's nodesets made Newton fail at ss_cold (the entry on the NaN at iref), so the count stays, and `dc` remains the second largest cost of the sign-off (`doc/runs.md`).

## The nearest code after the start-up search
With the nearest-code search in the start-up search's own process after the transient, the code set by `alter` and the nodesets held at code 32, since a reset would load Icarus again, three of its operating points at ss_cold fell back to the transient one (`signoff sim` of `autotune` at five corners), and that run took 1092 s, 247 s of them after the transient. The search now runs in a second process on the fixture with the same seed, where the reset at each code lets the nodesets follow it.

## KLU in the transients
KLU took 145 s against Sparse's 184 s for the first 20 us of the `autotune` transient at tt, with the same 5374 timepoints and 17150 iterations. The testbenches whose time goes into transients (`autotune`, `decision`, `thd`, `compare`, `function`) now set KLU in their own decks. Their operating points start from the corner's nodesets, so the source stepping that failed with KLU on a `dc` sample at ff_cold is not reached. `thd`, `compare`, `function` and `decision` gave the same figures at tt with KLU as with Sparse (`signoff sim`, schematic). The other testbenches keep Sparse.

## Noise integrated short of 300 kHz
Row noise is read from `noise v(outp, outn) vinp dec 20 1 300k`. A sweep of 20 points a decade from 1 Hz has no point at 300 kHz, so onoise_total ends at 281.8 kHz, and the row's figures (41.3 to 59.3 uVrms in `.ci/run` of commit c10219f) cover 1 Hz to 281.8 kHz only. A copy of the noise testbench with a second `.noise` from 281.8 to 300 kHz, added in power to the first (`signoff sim` by hand at commit d7e4597, schematic with the array extracted), read 49.6 uVrms at tt, 42.0 at ss_cold, 59.3 at ss_hot, 43.2 at ff_cold and 60.4 at ff_hot. At the crossings, which have no nodesets of their own, the run borrowed those of the same process and temperature, and no operating point fell back: 60.3 uVrms at ff_hot with 3.0 V, 61.7 at ss_hot with the fast-side passives (60.7 already to 281.8 kHz), and at most 57.9 at the other three. From 281.8 to 300 kHz the density at ff_hot still averages about 84 nV/rtHz. The testbench is unchanged. The README and the datasheet give the band that the row integrates and the corners where the stretch goal is missed to 300 kHz, and `signoff/pending` lists the miss.

## A held code and temperature
The datasheet said that a code is chosen once per die. The code trims process and mismatch, but the corner at a held code moves with temperature and supply: the nearest code is 27 at ss_cold and 51 at ss_hot, and 14 at ff_cold and 27 at ff_hot, pairs that differ only in temperature. In the hand noise run above the nearest code at ff_hot moved from 27 to 28 with the supply at 3.0 V in place of 3.6 V. The logic holds its code after `done` until the next reset. The datasheet now tells the user to repeat the search, or set `d_in` again, after the die's temperature or the supply has moved.
