// ---------------------------------------------------------------------------
// regmap_no_section.sv a package without its register map title
// ---------------------------------------------------------------------------
package kinphase_pkg;
  localparam int LANE_COUNT = 4;
endpackage
