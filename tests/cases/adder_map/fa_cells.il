# ----------------------------------------------------------------------------
# fa_cells.il   Eight-bit $fa with one tied input on six bits
# ----------------------------------------------------------------------------

# Bits 0 and 7 take three free inputs. Bits 1 to 6 tie one input each, in
# this order: C low (a half adder as extract_fa writes it), C high, B low,
# B high, A low and A high.
module \fa_cells
  wire width 8 input 1 \a
  wire width 8 input 2 \b
  wire width 8 input 3 \c
  wire width 8 output 4 \carry
  wire width 8 output 5 \sum
  cell $fa \adders
    parameter \WIDTH 8
    connect \A { \a [7] 1'1 1'0 \a [4:0] }
    connect \B { \b [7:5] 1'1 1'0 \b [2:0] }
    connect \C { \c [7:3] 1'1 1'0 \c [0] }
    connect \X \carry
    connect \Y \sum
  end
end
