* Included file of the good section
.param included_factor=1
