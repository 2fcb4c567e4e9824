// Decode of the target words that a ring half's picks take.
package pick_word_pkg;

  // The period word is the compare value v and the tap word {pz, ub, pol, sel2, sel1, sel0}.
  // sel and pol give ct, and v is qt (qt - 1 for ct = 1 or 2); the pick fires on t = 6 qt + ct.
  // An empty word gives 0, and a word that the pick circuit would read otherwise gives -1.
  function automatic int pick_target(input logic [4:0] v, input logic [5:0] word);
    int ct, qt;
    if (word == 6'd0) return 0;
    case ({word[3], word[2:0]})
      4'b1001: ct = 1;
      4'b0010: ct = 2;
      4'b1100: ct = 3;
      4'b0001: ct = 4;
      4'b1010: ct = 5;
      4'b0100: ct = 6;
      default: return -1;
    endcase
    qt = (ct <= 2) ? (int'(v) + 1) % 32 : int'(v);
    if (word[4] != (ct <= 2) || word[5] != (ct <= 2 && qt == 0)) return -1;
    return 6 * qt + ct;
  endfunction

endpackage
