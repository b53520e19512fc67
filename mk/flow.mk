# OpenROAD flow of the logic blocks and the timing of their assembly, outside all
.PHONY: flow
flow:
	sh flow/run.sh
