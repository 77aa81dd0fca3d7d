* readout driver, kawlpf, adc; the deck supplies vdd
.param acsig=0 tone1=0 tone2=0 freq1=1meg freq2=10meg

* mid-rail reference from a divider of vdd
rvcmtop vdd vcm 20k
rvcmbot vcm 0 20k
cvcm vcm 0 20p

* driver, 100 ohm per side, balanced about its own common mode, which follows vcm
* The driver's outputs return their common-mode current to its own supply, not to vcm, so its
* common mode is a buffered copy of vcm. Returned into the 10 kOhm reference, the current that
* C1 passes at power-up moved vcm by 0.75 V.
edriver drivercm 0 vcm 0 1
vsig1 sig1 drivercm dc 0 ac {acsig} sin(0 {tone1} {freq1})
vsig2 sigp sig1 dc 0 sin(0 {tone2} {freq2})
esign sign drivercm sigp drivercm -1
rsrcp sigp inp 100
rsrcn sign inn 100

* supply current of the filter alone
vidd vdd vddf dc 0
xdut inp inn outp outn vcm vddf 0 kawlpf

* adc sampling input, 50 ohm and 3 pf per side
radcp outp adcp 50
cadcp adcp 0 3p
radcn outn adcn 50
cadcn adcn 0 3p
