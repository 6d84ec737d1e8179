"""Layout sign-off tooling: Magic runner, DRC (Magic and the kit's KLayout deck), netgen LVS, Magic
extraction (C-only and R+C), PNG rendering and geometric layout checks read from the GDS."""
