* middle level
.include deeper.spice
