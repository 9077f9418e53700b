finish:
	@echo "setup_slack_slow_ns = 1.0"
