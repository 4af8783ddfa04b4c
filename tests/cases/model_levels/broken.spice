.include absent.spice
