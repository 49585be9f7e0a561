# tatrim datasheet

tatrim is a fully differential sixth-order Butterworth low-pass channel filter for the analog baseband of a multistandard satellite and WLAN receiver, delivered as a hard macro on SKY130 at 1.8 V. Three balanced active MOSFET-C Rauch biquads are cascaded in falling Q, with triode nfet_01v8_lvt units in place of the resistors. A constant-resistance tuning loop sets the common gate voltage of every unit, five thermometer channel pins select a cutoff of 5 to 10 MHz in 1 MHz steps, and a 4-bit trim, set once in production at 27 C, corrects the spread of the resistor and capacitor product. The macro contains no synthesised logic. Its channel and trim inputs drive transmission gates and inverters inside the blocks that they switch, so there is no logic bench and no OpenROAD flow.

## Block diagram

```
              vtune (gate of every triode unit; each resistor's p-well on its own midpoint)
      +---------------+-----------------+-----------------+
 inp  |  +--------------+   +--------------+   +--------------+   outp
 ---->+->| biquad_q193  |-->| biquad_q071  |-->| biquad_q052  |---> 1 pF
 inn     | Q = 1.932    |   | Q = 0.707    |   | Q = 0.518    |   outn
 ------->|  fd_amp      |-->| fd_amp_lite  |-->| fd_amp_lite  |---> 1 pF
         +--------------+   +--------------+   +--------------+
               ^ ch[4:0] (gate_switch in each section)
 iref -->[ bias ]--> amplifier and loop currents
 trim[3:0] -->[ tuning_loop: replica, tap chain, servo, loop amplifier ]--> vtune
```

| Block | Contents |
| --- | --- |
| biquad_q193 | First section, drawn and extracted. fd_amp (two-stage Miller, lvt pmos input pair, resistive CM sense, CMFB on the first stage), six triode resistors of ten units, C1 of 97 and C2 of 6 MIM units of 11.92 um |
| biquad_q071, biquad_q052 | Second and third sections on fd_amp_lite, schematics with estimated wire loads |
| triode_res | Ten parallel units of two lvt cells (W/L 1.4/0.75) in series, units 6 to 10 switched by channel, body on the resistor's midpoint in a deep n-well pocket |
| tuning_loop | Ten-unit replica held about vcm by a servo, 16-tap res_high_po chain, transmission-gate tree for trim[3:0], loop amplifier, 16 pF reservoir on vtune |
| bias | nmos diode on iref and its mirrors to the amplifiers and the loop |

## Pins

| Pin | Direction | Use |
| --- | --- | --- |
| inp, inn | input | Differential input, common mode 0.5 V, from a 100 ohm differential source |
| outp, outn | output | Differential output, common mode 0.5 V, 1 pF per side |
| vdd, vss | supply | 1.62 to 1.98 V and ground |
| iref | input | Reference current, 10 uA into the pin |
| vcm | input | Common-mode reference, 0.5 V, drives gates only |
| ch0 to ch4 | input | Thermometer channel code. With k pins high the cutoff is 5 + k MHz |
| trim0 to trim3 | input | Binary trim code, 0 to 15, trim0 the LSB |
| vtune | output | Tuning voltage, for test only |

## Operating conditions

| Parameter | Value |
| --- | --- |
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Process | SKY130 ss, tt and ff transistors; res_high_po and MIM at their low and high corners |
| Source | 100 ohm differential, 0.5 V common mode |
| Load | 1 pF on each output |
| Reference current | 10 uA |
| Trim | Set once at 27 C at the part's process and supply, then held over temperature |

## Performance

FIGURES

## Trim procedure

The procedure in `tatrim/trim.py` measures f-3dB at channel codes 5, 8 and 10 with the nominal trim code 6 at 27 C. It fits one common scale factor s to the three ratios of measured to target cutoff and picks the code k whose tap R(k) = R0 (0.76 + 0.03 k) lies nearest to R(6) s, clamped to 0 to 15. It reports the predicted residual and whether the code saturated. It refuses fewer than three measurements, a value that is not a positive finite number, a code outside 5 to 10 and a ratio spread above 10 %. Every bench that judges a trimmed figure runs this procedure on the transistors first, and the trim over spread below runs the same code on the model.

The window of 15 steps of 3 % spans 0.76 to 1.21 of R0, about plus and minus 23 % around the nominal code, and leans toward slow RC because the tap chain's drift at 85 C (about -3.3 % in cutoff) is larger than at 0 C. The trim saturates at code 15 at ff_cold and near code 0 at ss_hot, which is where the trimmed error is largest.

SPREAD

MODEL

## Records outside CI

CROSSINGS

## Layout

biquad_q193 is drawn by `layout/biquad_q193.py` (`make layout`, 400.8 x 507.3 um). Its six triode resistors sit in p-well pockets of one deep n-well, each pocket tied to its resistor's midpoint, with each p and n pair placed about a common centroid. The amplifier's input pair, loads and CMFB pair are interdigitated with dummies. C1, C2p and C2n are arrays of one 11.92 um MIM unit, with C2p and C2n common-centroid. `signoff/biquad_q193.toml` holds its DRC (both of the kit's decks), LVS and extraction, and one row on the section alone. The other blocks are schematics with estimated wire loads.

![biquad_q193 layout](biquad_q193_layout.png)
