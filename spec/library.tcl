# The library's specification (a Tcl dict): what the library must hold,
# item by item, and every limit and figure it is held to.  bin/unmet compares it with the tree, the last build and
# the last test run (build/tests/results.tcl) and prints one row per item
# not built or figure not met; `make test` prints that list at its end.
# A row leaves only when its item is built and the tests named for it pass:
# change this file when a requirement changes, never to hide a row.
#
#   labs     LAB -> {cells CELLS cases CASES}: the lab's text, skeleton,
#            reference and grader data (labs/LAB/), its cells, and the
#            broken attempts (tests/cases/LAB/CASE.tcl) the grader must fail
#   corners  NAME -> {lib L vdd V}: the Liberty corners every cell needs,
#            found in tech/template.tcl's corners by library and supply
#   views    the views of every cell
#   blocks   NAME -> {what W dir D build B tests PREFIX contains CELLS}:
#            routed blocks (D holds the sources, build/B/cells.txt the cells
#            the routed netlist holds, tests PREFIX<check> their sign-off);
#            CELLS: cell or lab names (a lab: its cells), `all`: every
#            cell of the labs
#   signoff  the checks of every block
#   damage   KIND -> {what W tests {NAME-or-glob ...}}: kinds of damage
#            CI must catch, each by tests that must exist and pass
#   items    NAME -> {what W tests {NAME-or-glob ...}}: other work, done
#            when each of its tests exists and passes
#   gates    NAME -> {what W ?tests {NAME-or-glob ...}?}: every numeric
#            limit the project enforces; each needs its cases just past and
#            just inside: the tests it names, or else tests limit-NAME-*
#            (at least two)
#   figures  NAME -> {what W max|min N unit U cores C report R script S}
#            (report: a file a benchmark script writes and we commit) or
#            {... test GLOB} (a figure the tests measure on every run)

labs {
    lab1  {cells {adx_inv_1 adx_inv_2}
           cases {frame_no_areaid li_spacing_cut missing_proc nfet_030 no_output_contact output_shorted pin_access_walled pin_off_track pins_swapped
                  sized_off_table size_w_nfet_narrow size_w_pfet_wide split_output tcl_error tcl_missing_source tcl_undefined_var}}
    lab2  {cells {adx_nand2_1 adx_nor2_1}
           cases {frame_rail_narrow nand2_inner_node_cut nand2_inputs_swapped nand2_nfet_030 nor2_inner_node_cut nor2_sized_off_table
                  self_li1_near_edge self_li1_near_left_edge size_w_nfet_wide}}
    lab3  {cells {adx_nand3_1 adx_nor3_1}
           cases {nand3_inner_node_cut nand3_inputs_swapped nand3_nfet_030 nor3_inner_node_cut nor3_sized_off_table pdn_met3_over_rail}}
    lab4  {cells {adx_mux2i_1}
           cases {a0_s_swapped nfet_030 pdn_met2_near_rail sb_cut sized_off_table tg_output_contact_removed}}
    lab5  {cells {adx_xor2_1 adx_xnor2_1 adx_ha_1}
           cases {ha_outputs_swapped ha_sized_off_table nfet_030 self_met3_edge_to_edge xnor2_inputs_swapped xor2_inner_node_cut}}
    lab6  {cells {adx_fa_al3_1}
           cases {a_cin_swapped nfet_030 one_tap_column split_x1_jumper tg_output_contact_removed x1_node_cut}}
    lab7  {cells {adx_fa_al1_1}
           cases {a_cin_swapped ab_node_cut nfet_030 pin_access_sum_strap tg_output_contact_removed}}
    lab8  {cells {adx_fa_al2_1}
           cases {a_b_swapped bn_node_cut nfet_030 size_w_pfet_narrow tg_output_contact_removed}}
    lab9  {cells {adx_fa_pt_1 adx_fa_ptr_1}
           cases {a_cin_swapped mux_output_contact_removed nfet_030 ptr_feedback_left_out ptr_mux_output_contact_removed ptr_nfet_030
                  ptr_xor_xnor_not_interchanged xn_node_cut}}
    lab10 {cells {adx_cmp42_1}
           cases {adder_roles_exchanged intermediate_sum_cut cout_carry_swapped nfet_030 tg_output_contact_removed}}
}

corners {
    tt      {lib tt vdd 1.80}
    ss      {lib ss vdd 1.60}
    tt_0v50 {lib tt vdd 0.50}
    ss_0v50 {lib ss vdd 0.50}
}

views {layout cdl lef verilog liberty datasheet}

blocks {
    adx_block {what "4-bit ripple adder of our adders, registers, every cell of ours as glue"
               dir block build block tests block- contains {lab1 lab2 lab3 lab4 lab5 lab6 lab7 lab8 lab9}}
    adx_mac   {what "a block from RTL in which synthesis and the platform's adder map pick our cells, once per adder variant"
               dir blocks/adx_mac build blocks/adx_mac tests block-mac-
               contains {adx_fa_al3_1 adx_fa_al1_1 adx_fa_al2_1 adx_ha_1}}
    adx_cmp   {what "4-bit ripple-plus-compressor datapath with kit cells"
               dir blocks/adx_cmp build blocks/adx_cmp tests block-cmp- contains all}
}

signoff {gds drc-route drc-magic drc-klayout drc-klayout2 lvs sta-tt sta-ss}

damage {
    drc-magic-garbled    {what "Magic's DRC output with a line that does not parse, a count that differs from DRCCOUNT, no count, no output, a crash"
                          tests {garbled-drc-magic-unparsed garbled-drc-magic-count garbled-drc-magic-nocount garbled-drc-magic-empty garbled-drc-magic-crash garbled-drc-magic-sound}}
    drc-klayout-garbled  {what "a KLayout deck's report missing, empty or cut, a non-zero exit, its FEOL group not run"
                          tests {garbled-drc-klayout-missing garbled-drc-klayout-empty garbled-drc-klayout-cut garbled-drc-klayout-exit garbled-drc-klayout-feol-off garbled-drc-klayout-sound}}
    pins-garbled         {what "a LEF without signal pins, and one lacking a pin of the cell"
                          tests {garbled-pins-no-pins garbled-pins-lacking garbled-pins-sound}}
    size-garbled         {what "SIZE without a sizing table, and on a device line without its W"
                          tests {garbled-size-no-table garbled-size-no-w garbled-size-sound}}
    lvs-garbled          {what "netgen that crashed, and netgen output cut before its final result"
                          tests {garbled-lvs-crash garbled-lvs-cut garbled-lvs-sound}}
    func-garbled         {what "FUNC with no measures"
                          tests {garbled-func-no-measures garbled-func-sound}}
    lef-garbled          {what "a LEF pin rect on met2 off its shape, and one on a layer the check cannot follow"
                          tests {garbled-lef-met2 garbled-lef-layer garbled-lef-sound}}
    sta-garbled          {what "a block STA summary missing a key"
                          tests {garbled-sta-missing-key garbled-sta-sound}}
    unmet-garbled        {what "a garbled test-results file, and a figure report without its value"
                          tests {garbled-results garbled-figure-value garbled-figure-sound}}
    lvs-device-tolerance {what "every cell's schematic with its first device's W, and L, moved up and down just past netgen's tolerance (read from the kit's setup): LVS alone fails; just inside it passes"
                          tests {lvs-damage-*-w-up-past lvs-damage-*-w-down-past lvs-damage-*-l-up-past lvs-damage-*-l-down-past lvs-damage-*-w-up-inside lvs-damage-*-w-down-inside lvs-damage-*-l-up-inside lvs-damage-*-l-down-inside}}
    lvs-port-swap        {what "every cell's schematic with two ports exchanged on its .subckt line: LVS alone fails"
                          tests {lvs-damage-*-swap unit-port-order}}
    extraction-crash     {what "a short that kills Magic's resistance extraction: named, with every check's line"
                          tests case-lab1-output_shorted}
    liberty-arc-dropped  {what "a Liberty with one timing arc removed" tests liberty-sta-damaged-drop-arc}
    liberty-misspelled   {what "a Liberty with related_pin misspelled" tests liberty-sta-damaged-misspell}
    liberty-doubled      {what "a Liberty whose values are doubled" tests indep-damaged-liberty-double}
    liberty-grid-point   {what "a Liberty whose transition at the grid's first point is 2.1 times the edge's (as a glitch read for the edge made it), a value no point between grid points reads; and the committed adx_ha_1 tt point where that happened, against its known answer"
                          tests {indep-damaged-liberty-grid-point indep-glitch-ha1}}
    liberty-section-missing   {what "a Liberty without an output's pin group, without its cell_leakage_power, without one arc's cell_rise table: each a FAIL line of the independent check"
                               tests {indep-damaged-liberty-drop-pin indep-damaged-liberty-drop-leakage indep-damaged-liberty-drop-table}}
    datasheet-section-missing {what "a datasheet without its minimum-supply, delay-matrix or Liberty section, a reduced-swing cell's without its swing section: each a FAIL line of the independent check"
                               tests {indep-damaged-datasheet-drop-minimum indep-damaged-datasheet-drop-matrix indep-damaged-datasheet-drop-liberty indep-damaged-datasheet-drop-swing}}
    datasheet-garbled    {what "a datasheet's input capacitance that does not read, and a functional minimum supply printed 'none' where the cell works at 1.80 V"
                          tests {indep-damaged-datasheet-cap-garble indep-damaged-datasheet-vmin-none}}
    lef-pin-moved        {what "a LEF pin moved off its own shape" tests lef-pins-damaged}
    run-count            {what "a copy of the test runner in which a late test sets variables named as the run's counts and fails with a reason holding a tool's own FAIL line: the run counts every FAIL it printed and exits non-zero"
                          tests runner-count-count_clobber}
    committed-view       {what "a committed Liberty with one delay halved, a committed LEF one site wider: each differs from the regenerated view"
                          tests {views-committed-damaged-halved views-committed-damaged-wider views-committed}}
    lef-size             {what "a LEF whose SIZE is one site wider or narrower than the drawn cell, or whose ORIGIN is one site off: caught by its SIZE line"
                          tests {lef-size-damaged-wider lef-size-damaged-narrower lef-size-damaged-origin lef-pins}}
    readme-cells         {what "a copy of README whose cell table gives a device another size than its sizing table (adx_xnor2_1's MPRB as XOR2's)"
                          tests {readme-cells readme-cells-damaged-size}}
    kit-copy             {what "a kit cell renamed, as drawn and mirrored" tests kit-xor-copies}
    bench-unresolved     {what "an inverter without its pull-down on the bench" tests bench-unresolved}
    wrong-kit            {what "a kit name that is not on the machine (nokit)" tests {nokit-grade nokit-make}}
    block-drc-area       {what "a block DRC that checked less than the die" tests block-damaged-drc-area}
    block-check-types    {what "a block with a slew, capacitance or fanout violation" tests block-damaged-check-types}
    unmet-list           {what "a lab's reference or a cell's Liberty removed from a copy of the tree, a case file the specification does not name, a case that missed its verdict" tests {unmet-lab-reference unmet-cell-liberty unmet-untouched unmet-case-unlisted unmet-miss}}
    split-net            {what "a net cut in two with both halves labelled: just past and gross" tests {case-*-split_*}}
    pin-unreachable      {what "a pin off the track grid or walled in" tests {case-*-pin_access_*}}
    frame-wrong          {what "a frame that differs from the template" tests {case-*-frame_*}}
    beside-itself        {what "a cell that shorts or breaks a rule beside a copy of itself" tests {case-*-self_*}}
    power-grid           {what "a cell shape in the power grid's via keep-out" tests {case-*-pdn_*}}
}

items {
    independent-check {what "every Liberty entry type and every reported figure checked by a simulation that shares none of their code"
                       tests {indep-liberty-* indep-datasheet-* indep-damaged-*}}
    indep-reports     {what "every figure of reports/adders.md (worst delay, power, PDP at each condition) checked by the independent simulation, as the datasheets are"
                       tests {indep-report-adders indep-damaged-report-double indep-damaged-report-swap indep-damaged-report-section}}
    calibration       {what "our characterization run on the kit's nand2_1 and fa_1, compared with the kit's own Liberty entry type by entry type"
                       tests calibration-report}
    block-spec        {what "each block's SDC, derates, limits and library/RC corner pairs compared with its spec"
                       tests {block-spec-* block-spec-damaged-*}}
    extract-repeat    {what "every extraction of a cell gives the same netlists, byte for byte, whatever the project's path and environment; a netlist with one capacitor moved in its last digit differs"
                       tests {extract-repeat extract-repeat-damaged}}
    char-window       {what "an edge's characterized delay, transition, energy and pin charge do not change when its window is doubled (a 15 ns edge at ss, a glitch point at tt)"
                       tests char-window-*}
    char-settle       {what "the settling rule reads the current the cell draws, not the integrator's ringing: adx_fa_ptr_1's ss edge of the project's case c-ptr-settle settles, its supply current at the window's end and its peak, both edges, within 10 % of an independent simulation"
                       tests {char-settle-settled char-settle-edge1-current char-settle-edge2-current}}
    indep-options     {what "the independent check's decks name each simulator option once, a deck's own replacing the default (ngspice keeps the first of a repeated key)"
                       tests indep-options}
    drc-cache         {what "the graders' DRC cache keyed by what was checked: a cell's GDS differing only in its dates takes the same key, one moved by one database unit another; a kept result that is cut or lacks a deck's result is not taken"
                       tests drc-cache-*}
    char-sessions     {what "one cell characterized with 1 and with 4 sessions gives the same Liberty"
                       tests char-sessions}
    lab-copies        {what "every lab's reference, copied outside the project, passes as a student's attempt with the blocks its lab does not allow written out as its own procs, and fails BUILD for a refused block alone"
                       tests {grade-copy-lab* grade-refused-lab* grade-answers-refused}}
    block-supplies    {what "the routed block's report lists each cell's minimum supply at tt and ss from its datasheet, and the block's own (the highest of its cells')"
                       tests {block-report-supplies block-report-supplies-damaged-row block-report-supplies-damaged-nods block-report-supplies-damaged-top}}
    footprints        {what "every Liberty cell carries a cell_footprint, one per circuit: drives of one circuit share it, two circuits never do; a resizer keeps each instantiated adder variant"
                       tests {liberty-footprints-* liberty-footprints-damaged-shared liberty-footprints-damaged-missing resize-variants}}
    planted-bugs      {what "every broken attempt, damaged copy and damage script says in its first lines that it is a deliberate test bug"
                       tests unit-planted-bugs}
    release-gate      {what "no release while the unmet list holds a row, nor unless the last whole test run is of HEAD without changes and with no failure"
                       tests release-refused}
    papers-by-title   {what "the reference papers found in the seeds folder by their title lines, under any file name; one line naming the title when none carries it"
                       tests {papers-renamed papers-no-title}}
}

gates {
    func-margin      {what "FUNC: outputs within 10 % of the rail (tt and ss, rise and fall)"}
    func-swing       {what "FUNC: reduced-swing outputs within their stated levels"}
    size-w           {what "SIZE: every W equals the sizing table's, to the grid step (0.005 um): one step narrower or wider, nfet and pfet, fails; the table's value passes"
                      tests {case-lab1-size_w_nfet_narrow case-lab1-size_w_pfet_wide case-lab2-size_w_nfet_wide case-lab8-size_w_pfet_narrow grade-lab1 grade-lab2 grade-lab8}}
    free-span        {what "a cell no wider than the platform's free span between its taps (read from its tapcell.tcl and config.mk): the span places among kit cells with the platform's own taps, one site wider fails"
                      tests {limit-free-span-inside limit-free-span-past place-span-inside place-span-past place-adders}}
    size-l           {what "SIZE: L equals the template's L"}
    size-wmin        {what "SIZE: W >= the template's minimum (0.42)"}
    build-frame      {what "BUILD: the frame's numbers (origin, height, whole sites)"}
    pin-track        {what "pins on the track grid"}
    pin-access       {what "pin access clearances"}
    tap-pitch        {what "the template's tap pitch (LU.2/LU.3)"}
    tap-reach        {what "the template's tap reach"}
    indep-tolerance  {what "the independent checker's tolerances"}
    bench-leakage    {what "the bench's leakage agreement with the Liberty (2 %)"}
    bench-load       {what "the bench's load ratio"}
    sta-slack        {what "STA slack of the blocks"}
    sta-limits       {what "the blocks' slew, capacitance and fanout limits"}
    kit-xor          {what "the kit-XOR: no cell equal to a kit cell"}
    char-window      {what "an edge's characterized figures at twice its window within 0.001 % of those at its window"
                      tests {char-window-limit-past-up char-window-limit-past-down char-window-limit-inside-up char-window-limit-inside-down}}
    char-settle      {what "an edge has settled when at its window's end the output is within 1 % of its rail and the supply current below 1 % of its peak: each term on each edge"
                      tests {char-settle-limit-* char-settle-garbled-netlist}}
    static-ptr       {what "the swing-restored Ours1 (adx_fa_ptr_1): its static supply current in every input state at most 10 x the leakage of adx_fa_pt_1 alone, extracted, tt and ss; a copy with plain inverter outputs (no restorer) past it"
                      tests {limit-static-ptr-tt-inside limit-static-ptr-tt-past limit-static-ptr-ss-inside limit-static-ptr-ss-past}}
}

figures {
    ci_2core   {what "CI (.ci/run on a clean clone, HOME empty) on 2 cores (taskset -c 0,1)"
                max 45 unit min cores 2 report reports/figures/ci_2core.txt script tests/benchmarks/ci_time}
    lab_grade  {what "the slowest lab's reference graded alone"
                max 30 unit s cores 8 report reports/figures/lab_grade.txt script tests/benchmarks/grade_speed}
    fa_liberty {what "a full adder's tt Liberty (adx_fa_al3_1)"
                max 180 unit s cores 8 report reports/figures/fa_liberty.txt script tests/benchmarks/char_speed}
    bench_3in  {what "the bench of a 3-input cell (adx_nand3_1, tt and ss side by side)"
                max 60 unit s cores 8 report reports/figures/bench_3in.txt script tests/benchmarks/bench_speed}
    resim      {what "the worst deviation of a Liberty delay or transition from the independent re-simulation between grid points"
                max 10 unit % test indep-liberty-*}
}
