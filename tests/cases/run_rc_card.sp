* stand-in model card for the runner tests
.param rval=1k
