* two-level model library for the cache-key tests
.lib typical
.include models/middle.spice
.endl typical
