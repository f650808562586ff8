PYTHON ?= /usr/bin/python3
BUILD ?= build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all model test sizing signoff clean

all: model

model:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j4

test: model
	ctest --test-dir $(BUILD)/model --output-on-failure

sizing:
	$(PYTHON) sizing/sweep.py --out $(BUILD)/sizing

signoff: model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  $(PYTHON) bench/walltime.py $(BUILD)/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
