* comp_slice: not drawn yet (placeholder until the block lands)
