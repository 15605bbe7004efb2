# Re-enable with VOUT charged

With EN low the sequencer is cleared at once and the pump stage rests in phase 1 with MT off, so VOUT keeps its
charge and falls only through the 200 uA divider, about 0.4 V a millisecond. When EN rises again with VOUT above
the PRE_OK level, the sequencer goes from BIAS straight to RAMP and the pump restarts with no precharge. READY
waits for at least 64 CLK cycles after enable, so the bandgap has settled before the first LED pulse passes.

This record is one whole-macro run (`make reenable`, outside CI). VDD ramps up in 10 us and EN rises at 12 us. EN
falls at 100.25 us with the pump in RUN, and rises again at 120.25 us. LED_ON is raised at 125 us and held until
185 us, so the first pulse starts as READY rises. The LED bench model has a 4.0 V forward drop, and the trim codes
come from the production trim at 27 C. The LED current is averaged from 2 us after READY to the end of the pulse,
and the stress figures cover every analog device from EN falling to the end of the pulse. All figures come from the
schematics, with junction areas and estimated wire loads, and from the extracted layout of opal_bandgap_core.

## Result at tt

The production trim chose TRIM_REF 8 and TRIM_LED 8.

| figure | value | unit | limit | status |
|---|---|---|---|---|
| LED current error of the first pulse, from 20 mA | 0.4833 | % | at most 5 | met |
| largest PMOS junction forward bias | 0.2392 | V | at most 0.3 | met |
| largest gate-source or gate-drain voltage | 4.039 | V | at most 5.5 | met |
| largest drain-source voltage | 5.492 | V | at most 10.5 | met |
| LED current of the first pulse, mean | 19.9 | mA |  |  |
| LED current of the first pulse, lowest | 19.88 | mA |  |  |
| LED current of the first pulse, highest | 19.94 | mA |  |  |
| VOUT when EN rises again | 4.809 | V |  |  |
| lowest VOUT during the pulse | 4.682 | V |  |  |
| READY after EN rises again | 33.25 | us |  |  |
| first phase-2 edge after re-enable | 133.6 | us |  |  |
| v(cfp) - v(vwell) over that phase 2, largest | 0.2134 | V |  |  |
| MT current over that phase 2, largest | 76 | mA |  |  |

Each stress figure comes from one device at one moment:

| figure | value (V) | device | time (us) |
|---|---|---|---|
| vgs | 4.039 | xdut.xbandgap.xmn5 | 122.007 |
| vds | 5.492 | xdut.xgate.xnpc | 150.521 |
| body | 0.239 | xdut.xgate.xmr | 135.521 |

Every figure with a limit is met.
