* The filter's time constant filter_tau (s) at this corner's temperature with
* the drift restored (tc1 -1.47e-3 /K, tc2 2.7e-6 /K2 about 25 C, the kit's
* coefficients for the body), from the -3 dB frequency of the copy in
* filter_copy.inc, after corner.inc.
let drift_dt = v(kt) - 25
let drift_factor = 1 - 1.47e-3 * drift_dt + 2.7e-6 * drift_dt * drift_dt
set drift_factor = $&drift_factor
alterparam filter_drift = $drift_factor
reset
ac dec 200 0.1 10k
meas ac filter_f3db when vdb(fb)=-3.0103 fall=1
if filter_f3db le 0
  echo "Error: nanoref startup: no -3 dB point of the filter copy"
  quit 1
end
let tau = 1 / (2 * pi * filter_f3db)
set filter_tau = $&tau
echo "startup filter: drift factor $drift_factor, -3 dB at $&filter_f3db Hz, tau $filter_tau s"
