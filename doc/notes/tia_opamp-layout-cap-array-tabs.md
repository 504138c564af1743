# Size check on the Cg5 array

The first `make layout` of the resized core stopped with "layout: Cg5: cap_cmim came out as {-65.5 7.45 -2.5 23.65}, expected {-65.5 7.15 -2.5 23.95}". The expected box was worked out as for Cg7, with 0.3 um of tab above and below the plates. The generator draws those tabs only to join the units of a column, so an array of one row has none. The script now adds them only when the array has more than one row. This was the placement check doing its job, and no GDS was written.
