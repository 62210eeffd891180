# Control logic core too small for the kit's power grid

## 1. Symptom

The first run of scripts/flow.sh, with a core of 45 x 45 um, stopped at the power grid with PDN-0185: insufficient width (44.64 um) to add straps on TopMetal1.

## 2. Cause

The platform's grid places TopMetal1 and TopMetal2 straps 13.6 um from the core edge, and its rings need the 17.5 um core margin. A core that only fits the 40-odd cells of boglpf_ctrl leaves no room for a strap.

## 3. Fix

The die was set to 100 x 100 um with a 65 x 65 um core, and the platform's grid is used unchanged. The flow then ran to the end with no violation.
