# RF path bench: detector B unbiased

## What failed

The RF path bench read 12.18 dB at code 16 at tt while the whole front end read 13.33 dB with the same cells, so the centring of the untrimmed gain could not be done on the bench.

## Cause

The bench tied nbias to vss. With nbias at zero the rest-level replica in envelope_detectors carries no current, so hold_rest and with it detector B's off-state capacitance on mix differ from the front end. The drain node is tuned by that capacitance.

## Fix

The bench instances ptat_reference, enabled, which feeds ibias to lna_core and nbias to the detectors as in the front end. The bench then reads 13.31 dB with the first-cut cells. The gain at code 16 depends on detector B's off-state load, so a change to the detectors moves the centring and must be checked on this bench.
