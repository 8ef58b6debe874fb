* a level that includes another
.include $ROOT/spice/leaf.spice
x1 a b leaf
