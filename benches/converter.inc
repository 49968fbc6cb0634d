* Converter with its sequencer, as the conversion benches drive it
.include benches/converter_base.inc

* DECISIONS
abridge_decide [comp_hi comp_lo] [d_hi d_lo] bridge_in
