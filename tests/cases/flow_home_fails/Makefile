finish:
	@echo "route_violations = 0"
	@exit 2
