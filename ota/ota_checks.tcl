# The OTA's independent checks: each reported figure, the simulation that checks
# it, and the agreement gate (tolerance, absolute in the figure's unit or relative).
# Read by the tests and the datasheet, so both hold the same gates.
#   {figure bench  check bench  tol mode  why}
set ::ota_checks {
    {a0_db ac  a0_fd_db dc  0.5 abs "DC gain: .ac at 1 Hz against a .dc central difference (a factor of 2 is 6 dB)"}
    {a0_db ac  t0_db loop   0.5 abs "DC gain against the loop gain at DC in unity feedback (beta = 1)"}
    {a_0_db swing  a0_db ac 0.1 abs "the servo's incremental gain at vod = 0 against .ac at 1 Hz"}
    {pm    ac  pm_lg loop   5   abs "phase margin: open-loop .ac against the Middlebrook loop-gain probe (the loop adds the input pair's gate capacitance, about a fifth of the ac bench's load, to the output: a few degrees more; a margin read from the wrong side is 35 degrees off)"}
    {ugf   ac  ugf_lg loop  0.25 rel "unity-gain frequency against the loop gain's crossover (lower by the input pair's share of the load, about a fifth; a factor of 2 is 50 %)"}
    {ivdd  ac  itran tran   0.01 rel "supply current at the operating point against a transient average"}
    {vn_band noise vn_band_cl loop 0.03 rel "noise in 20 Hz..10 kHz: the open-loop bench's input-referred total against the output noise in unity feedback, the loop bench's own .noise run of another circuit (in band its gain A/(1+A) is 1 within 1/A; 0.6 % apart measured); a factor of 2, or a density taken for its square, is far past 3 %"}
    {vocm_meas ac cm_hold_state cmfb 0.05 abs "output common mode: the small-signal benches' DC hold against the clocked CMFB's steady state (its last four phase ends); they differ by the CMFB's own offset from charge injection (5..25 mV), which the CMFB bench bounds by cm_err_max, 50 mV; a hold off by the kick (0.3 V) or of the wrong sign is far past it"}
}
