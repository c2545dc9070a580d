# hibpump

hibpump is the phase-frequency detector, charge pump and loop filter of a microcontroller clock PLL on IHP SG13G2. It compares the 48 MHz reference with the divided feedback clock and pumps 40 uA into a second-order loop filter whose voltage tunes the VCO. The block runs from 1.08 to 1.32 V over -40 to 105 C and uses only 1.2 V sg13_lv MOS, rppd resistors and cap_cmim capacitors. Its main figure is the untrimmed UP/DN current mismatch, at most 2.5% over vctrl 0.35 to 0.75 V.

```
          +-----+ up  +--------------------------------------------+ vctrl +-------------+
  ref --->|     |---->| pump_core                                  |------>| loop_filter |--> VCO
          | pfd |     |  drivers: inverter + matched TG per input  |       | 10k + 20p   |
  fb  --->|     |---->|  steering TGs + half-width compensation    |       | 2p shunt    |
          +-----+ dn  |  always-on long-channel sources            |       +-------------+
                      |  replica branch + ota (vbp), dump ota      |
                      |  input diode <- ibias 10 uA                |
                      +--------------------------------------------+
```

RESULTS_PLACEHOLDER
