# Tobiq

Tobiq is a microwatt active-RC Tow-Thomas bandpass biquad for SKY130. It selects a 20 kHz band with a Q of 2 and 0 dB of gain ahead of a mixed-signal chip's ADC, and draws about 42 uW from one 1.62 to 1.98 V supply over 0 to 85 C. A passive RC post-filter on the bandpass output cuts the amplifiers' wideband noise above the band and drives the ADC's 5 pF sampling capacitor. Two 4-bit capacitor banks trim f0 to within 3% at every corner.

```
            R1                Rq                 R2                  R3      R3
  IN ──/\/\──┬── VG1 ──/\/\── BP ──┬──/\/\── VG2    LP ──/\/\── VG3 ──/\/\── INV
             │                     │                             (A3: unity inverter)
          A1: lossy integrator    A2: integrator                       │
          (C1 + bank TA)          (C2 + bank TB)                       │
             ▲                                R4                       │
             └───────────────────────────────/\/\──────────────────────┘

  BP ──/\/\── OUT ──┬── ADC (5 pF)        tobiq_bias ──► IB of A1, A2 and A3
       Rpf          ┴ Cpf
```

With R2 = R4 = R and C1 = C2 = C, f0 = 1/(2 pi R C), Q = Rq/R and the gain at f0 is Rq/R1. Rq and R1 are pre-distorted for the post-filter's tilt and the OTAs' bandwidth (see `cells/tobiq.spice`).

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), simulated by `signoff run signoff/tobiq.toml`, after the production trim search at each corner. The run is named in the table's first line. Rows that the specification sets at one corner have one value, and the mismatch row gives its least and greatest sample.

<!-- results begin -->
<!-- results end -->

The stretch row `f0_tempco` misses its 2% limit, as the plan expected: res_high_po moves f0 by about -3% at 85 C and the MIM capacitor has no temperature coefficient in the kit's model. The model rows (`model_f0`, `dr_model`) have no figure until the model is written. Both are listed in `signoff/pending`.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, `tclsh` with tcllib, and `signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` verdict from `signoff` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

Run every bench once at one corner:

```
make sim CORNER=ss_1v62_85C
```

Run the measurement tests and then `signoff run` on every configuration, as CI does:

```
make check
```

`make test` runs the measurement tests alone (`tclsh tests/all.tcl`). `make trim CORNER=ff_1v98_0C` prints the trim step and codes that the production search chooses and the f0 they give. `make results` copies the figures of the last `signoff run` into the table above.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VMID | input | Mid-supply reference, VDD/2, from the chip's buffer. Only gates and resistors load it. |
| IN | input | Signal, DC at VMID. The input resistance is R1, about 1 MOhm. |
| OUT | output | Post-filter output into the ADC's 5 pF sampling capacitor |
| TA[3:0] | input | A1's bank code, static, VDD and VSS levels |
| TB[3:0] | input | A2's bank code, static, VDD and VSS levels |

## Trim

The trim is done once in production. The search steps n from 0 to 30 and sets TA = ceil(n/2) and TB = floor(n/2), so each step adds half a bank unit to the integrating capacitance and lowers f0 by at most 3.4%. Because f0 falls monotonically with n, a binary search brackets 20 kHz, and both neighbours of the bracket are measured as well, clamped at n = 0 and 30. The step whose f0 lies nearest 20 kHz is kept. f0 is the frequency of peak gain at OUT. The two codes differ by at most one bank unit, which moves Q by at most 3.4%.

Every trimmed bench (ac, noise, thd, band, loop, sampled and tempco) runs this search first, in `tcl/trim.tcl`.

## ADC interface

The post-filter is sized for an ADC that samples its 5 pF capacitor at 400 kS/s, tracks for half of each period, and keeps the previous sample on the capacitor between samples. Its track switch must settle the 5 pF within the acquisition time and stay linear across VMID +/- 0.3 V at 1.62 V and 0 C. The `sampled` bench drives such an ADC through a low-threshold transmission gate (nfet 10/0.15, pfet 20/0.35) and checks the gain and distortion of the samples at every corner. An ADC that resets its capacitor to VMID before each sample draws charge like a 500 kOhm resistor to VMID and lowers the sampled gain by 2.0 to 2.8 dB, which no post-filter within the power budget can make up. Such an ADC needs its own input buffer.

## Project layout

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a file: the leaf cells tobiq_bias, tobiq_ota, tobiq_capbank and tobiq_postfilter, and the levels above them (tobiq_integrator, tobiq_inverter and the top cell tobiq) |
| bench/ | Testbenches. The trimmed ones are Tcl commands that write and run their own decks, and power and the start-up benches are plain ngspice decks. |
| tcl/ | The measurement library: raw-file reader, bandpass, loop gain, THD, noise, power, worst-corner pick and the trim search |
| tests/ | tcltest cases for the library, with the inputs that the project writes in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | The design review and the log of design failures |
