* ============================================================================
* fixture.sp    Mixer load and control drive for benches
* ============================================================================

* ----------------------------------------------------------------------------
* Mixer input model
* ----------------------------------------------------------------------------

* 1 kOhm of rppd in parallel with 0.5 pF of cap_cmim
.subckt mixer_load in vss
xr in vss vss rppd w=1e-6 l=3.7e-6 b=0 m=1
xc in vss cap_cmim w=18.26e-6 l=18.26e-6 m=1
.ends mixer_load

* ----------------------------------------------------------------------------
* Static control levels
* ----------------------------------------------------------------------------

* EN and SETTLE for the small-signal benches. EN comes through 1 kOhm from
* the rail, and SETTLE through a kit buffer driven low.
.subckt control_static vdd vss en settle
ren vdd en 1k
rsettle vss settle_in 1k
xsettle settle settle_in vdd vss sg13g2_buf_1
.ends control_static
