* ============================================================================
* nc.inc    Rejection of the common-gate channel noise
* ============================================================================
*
* Needs: current source ich across the common-gate channel and current source
* iin into rf_in, both ac 0, output rf_out. The rejection is the output from
* iin over the output from the same current across the channel.

.control
set num_threads=1

alter ich ac = 1
ac lin 4 1e9 2.5e9
let channel = vm(rf_out)
let channel_1g = channel[0]
let channel_2g5 = channel[3]
set channel_1g = "$&channel_1g"
set channel_2g5 = "$&channel_2g5"

alter ich ac = 0
alter iin ac = 1
ac lin 4 1e9 2.5e9
let signal = vm(rf_out)
let rejection_1g = 20 * log10(signal[0] / $channel_1g)
let rejection_2g5 = 20 * log10(signal[3] / $channel_2g5)

echo "rejection_db = $&rejection_1g"
echo "rejection_2g5_db = $&rejection_2g5"
.endc
