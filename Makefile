# AGLET top-level build

AGLET := target/release/aglet
CARGO_FLAGS := --release --locked

.PHONY: all tools gds lef rules fmt-check rust-test signoff pending compare-check compare pulse-hand window-check window-current window test clean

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
	signoff extract signoff/aglet.toml aglet_ms_dff_1 aglet_pulse_latch_1 aglet_pulse_gen aglet_sipo_pulsed sg13g2_dfrbpq_1 --out build/char/compare/extract
	$(AGLET) compare --lef build/lef --report build/char/compare/compare.md

# the same page, copied over doc/compare.md once it has passed
compare: compare-check
	cp build/char/compare/compare.md doc/compare.md

# pulse window of the extracted pulsed latch at three corners, into build/char/window
window-check: gds
	signoff extract signoff/aglet.toml aglet_pulse_latch_1 --out build/char/window/extract
	$(AGLET) window

# the committed window, which the generator's room rows read, must be the one just measured
window-current: window-check
	@grep -v '^#' char/window.toml > build/char/window/committed.toml
	@grep -v '^#' build/char/window/window.toml > build/char/window/measured.toml
	@diff build/char/window/committed.toml build/char/window/measured.toml || { echo "char/window.toml differs from the window just measured: run make window"; exit 1; }
	@echo "char/window.toml holds the window just measured"

# the same figures, copied over char/window.toml and doc/window.md once they have passed
window: window-check
	mkdir -p char
	cp build/char/window/window.toml char/window.toml
	cp build/char/window/window.md doc/window.md

# pulse width of the generator by hand from its extracted loads, beside a simulation, into build/char/pulse/pulse_hand.md
pulse-hand: gds
	signoff extract signoff/aglet.toml aglet_pulse_gen aglet_pulse_latch_1 --out build/char/pulse/extract
	$(AGLET) pulse-hand

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# The pending list is printed even when sign-off fails, and the failure is kept.
test: fmt-check rust-test rules gds compare-check pulse-hand window-current
	status=0; signoff run signoff/aglet.toml || status=$$?; $(MAKE) --no-print-directory pending || status=1; exit $$status

clean:
	rm -rf build
