"""Dynamic-bias latch-type sense amplifier: params, schematic, benches (layout in issue 4)."""
