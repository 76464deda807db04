* made-up shared section
.lib nom
.param rsheet=1
.endl nom
