* two sections; only the typical one is followed
.lib typical
.include nested.lib
.endl typical
.lib slow
.include absent_slow.lib
.endl slow
