# Copied bench decks without the kit's device models

## 1 Failure

A deck copied from a run folder of the model bench (model_small_signal.sp with extra print lines) and run by hand with `ngspice -b` in another folder stopped at the first MOSFET with "Unable to find definition of model ...sg13g2_lv_nmos_psp". The warnings before it said "Unknown model type psp103va - ignored".

## 2 Cause

signoff writes its own .spiceinit for each run and points ngspice at it with SPICE_USERINIT_DIR, with PDK set to ihp-sg13g2. That file loads the kit's OSDI models (PSP 103 and the resistor model). A shell on this machine has PDK set to another kit and no .spiceinit, so a hand run loads none of them.

## 3 Fix

A hand run takes the kit's .spiceinit (libs.tech/ngspice under the IHP SG13G2 PDK) into its folder and sets PDK=ihp-sg13g2 for the command. The same deck then gave the bench's gain with SETTLE high to the last printed digit (10.869 dB at typ).
