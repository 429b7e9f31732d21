* ----------------------------------------------------------------------------
* tia_pair.spice        main and replica transimpedance amplifiers
* ----------------------------------------------------------------------------

.subckt tia_pair apd summ sumr outp outn fbp fbn vbp vbc hold hold_b range_low
+ range_low_b vcm vdd vss

* main amplifier
xmain apd     summ outp fbp vbp vbc hold hold_b range_low range_low_b vcm vdd vss tia

* replica amplifier
xrepl dummy   sumr outn fbn vbp vbc hold hold_b range_low range_low_b vcm vdd vss tia

* dummy photodiode capacitance, 1 pF at typical
xcdummy dummy vss cap_cmim w=25.65u l=25.65u

.ends tia_pair
