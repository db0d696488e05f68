* ota: not drawn yet (placeholder until the block lands)
