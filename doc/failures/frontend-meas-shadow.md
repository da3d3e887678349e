# frontend_dc: a measured value named e_l broke every later read of v(E_L)

**What failed.** In the frontend_dc bench the operating point was measured
as `meas tran e_l find v(E_L) at=10u`. Every later `meas ... v(E_L)` in the
same .control block failed with "out of interval", and the wake-up and kick
figures went missing at all three corners.

**Cause.** In ngspice's control language `v(e_l)` is evaluated as the
function v() of a vector when a vector of that name exists: the scalar e_l
made by the measure shadowed the node voltage.

**Fix.** Intermediate measures use other names (op_el, op_eh, op_vp); the
figures e_l, e_h and vproc are set from them and printed at the end of the
block, after the last read of a node voltage.
