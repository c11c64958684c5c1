CONFIG := signoff/houla.toml

.PHONY: convert test

# typical burst conversion at the trim points, prints the mean codes
convert:
	signoff sim $(CONFIG) convert --corner tt --at vin_frac=-0.8,0.8

test:
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
