* cache key test deck
.lib corner.lib typical
.include top.inc
.end
