# AGLET top-level build

AGLET := target/release/aglet
CARGO_FLAGS := --release --locked

.PHONY: all tools gds lef rules fmt-check rust-test signoff pending compare-check compare test clean

all: gds

# command line and generators
tools:
	cargo build $(CARGO_FLAGS)

# GDS in build/gds and LEF in build/lef, cells first and then the columns that stack them
gds: tools
	$(AGLET) draw
	$(AGLET) column

# copy freshly drawn LEF of the cells and the columns over the committed views
lef: gds
	cp build/lef/*.lef lef/

# every rule table entry at its value and one grid step under it, through the kit's DRC
rules: tools
	$(AGLET) rules check

# sources as rustfmt.toml lays them out
fmt-check:
	cargo fmt --check

rust-test:
	cargo test $(CARGO_FLAGS)

signoff: gds
	signoff run signoff/aglet.toml

# storage cells and a bit of the pulsed SIPO column beside the kit's flip-flop, extracted and measured alike, into build/char/compare/compare.md
compare-check: gds
	signoff extract signoff/aglet.toml aglet_ms_dff_1 aglet_pulse_latch_1 aglet_sipo_pulsed sg13g2_dfrbpq_1 --out build/char/compare/extract
	$(AGLET) compare --lef build/lef --report build/char/compare/compare.md

# the same page, copied over doc/compare.md once it has passed
compare: compare-check
	cp build/char/compare/compare.md doc/compare.md

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# The pending list is printed even when sign-off fails, and the failure is kept.
test: fmt-check rust-test rules gds compare-check
	status=0; signoff run signoff/aglet.toml || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
