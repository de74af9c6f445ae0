# pi layout: abutted tap rings, MIM spacing and via ends (Magic's full rules)

**Version that failed.** The first layout/pi.tcl abutted the devices of a row so that their
generated tap rings merged, a row's p-wells or n-wells side by side; the MIMs stood 1.0 um apart
with the top plate's via3 pad 0.35 um under the bottom plate; a MIM's metal3 stub ended at its
track's centre.

**What was seen.** Magic's full DRC (drc(full), in make layout) counted: "This layer can't abut or
partially overlap between subcells" (76, where rings of devices of unequal W met: the unit row's
MU 2/0.25 beside MSX 0.7/0.15), nwell.2a (2, between pfet groups), capm.11 (201: MIM to unrelated
metal3 under 1.34 um), met3.3d (52: the via3 pad under 0.4 um from a plate wider than 3 um) and
met3.4 (128: via2 out of the stub's metal3).

**Cause.** A generated device's tap ring is a contact (psc, nsc) that may only overlap another
cell's exactly; rings of unequal height overlap in part. capm.11 keeps every unrelated metal3,
risers and pads included, 1.34 um from the MIM layer.

**Fix.** Each device keeps its own ring, DEV_GAP (0.5 um) from the next, with a stub from the
ring to VSS (VDD for a pfet); one n-well covers each pfet row. MIMs are MIM_GAP (1.5 um) apart,
the channel under them has MIM_MARGIN (2.2 um) at its top and the via3 pad sits 1.15 um under the
plate; metal3 stubs run RISER_W / 2 past their via2. The tap strips' li got 0.1 um past their
contact row (li.5). make layout now ends with 0 errors, and signoff run --only drc,lvs,pex on
signoff/pi.toml passes.
