# The OTA core's independent checks: each reported figure, the simulation that checks
# it, and the agreement gate (tolerance, absolute in the figure's unit or relative).
# Read by the tests and the datasheet, so both hold the same gates.
#   {figure bench  check bench  tol mode  why}
set ::ota_checks {
    {a0_db ac  a0_fd_db dc  0.5 abs "DC gain: .ac at 1 Hz against a .dc central difference (a factor of 2 is 6 dB)"}
    {a0_db ac  t0_db loop   0.5 abs "DC gain against the loop gain at DC in unity feedback (beta = 1)"}
    {a_0_db swing  a0_db ac 0.1 abs "the servo's incremental gain at vod = 0 against .ac at 1 Hz"}
    {pm    ac  pm_lg loop   3   abs "phase margin: open-loop .ac against the Middlebrook loop-gain probe (the loop adds the input capacitance to the load)"}
    {ugf   ac  ugf_lg loop  0.15 rel "unity-gain frequency against the loop gain's crossover"}
    {ivdd  ac  itran tran   0.01 rel "supply current at the operating point against a transient average"}
}
