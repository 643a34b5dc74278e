// ----------------------------------------------------------------------
// mural_table.vams   nine-point table lookup
// ----------------------------------------------------------------------

// Straight lines between nine evenly spaced levels, flat outside them
analog function real table9;
    input x, low, high, y0, y1, y2, y3, y4, y5, y6, y7, y8;
    real x, low, high, y0, y1, y2, y3, y4, y5, y6, y7, y8;
    real position, share, left, right;
    integer index;
    begin
        position = 8.0 * (x - low) / (high - low);
        if (position < 0.0) position = 0.0;
        if (position > 8.0) position = 8.0;
        index = floor(position);
        if (index > 7) index = 7;
        share = position - index;
        case (index)
            0: begin left = y0; right = y1; end
            1: begin left = y1; right = y2; end
            2: begin left = y2; right = y3; end
            3: begin left = y3; right = y4; end
            4: begin left = y4; right = y5; end
            5: begin left = y5; right = y6; end
            6: begin left = y6; right = y7; end
            default: begin left = y7; right = y8; end
        endcase
        table9 = left + share * (right - left);
    end
endfunction

// Integral of table9 from low to x, for a charge that stays conservative
analog function real integral9;
    input x, low, high, y0, y1, y2, y3, y4, y5, y6, y7, y8;
    real x, low, high, y0, y1, y2, y3, y4, y5, y6, y7, y8;
    real step, position, share, sum, left, right;
    integer index, k;
    begin
        step = (high - low) / 8.0;
        position = (x - low) / step;
        sum = 0.0;

        // below the table, flat at y0
        if (position < 0.0) begin
            sum = y0 * (x - low);
        end else begin
            k = 0;
            while (k < 8 && k + 1 <= position) begin
                case (k)
                    0: begin left = y0; right = y1; end
                    1: begin left = y1; right = y2; end
                    2: begin left = y2; right = y3; end
                    3: begin left = y3; right = y4; end
                    4: begin left = y4; right = y5; end
                    5: begin left = y5; right = y6; end
                    6: begin left = y6; right = y7; end
                    default: begin left = y7; right = y8; end
                endcase
                sum = sum + 0.5 * (left + right) * step;
                k = k + 1;
            end

            // part segment, or flat at y8 above the table
            if (k < 8) begin
                index = k;
                share = position - index;
                case (index)
                    0: begin left = y0; right = y1; end
                    1: begin left = y1; right = y2; end
                    2: begin left = y2; right = y3; end
                    3: begin left = y3; right = y4; end
                    4: begin left = y4; right = y5; end
                    5: begin left = y5; right = y6; end
                    6: begin left = y6; right = y7; end
                    default: begin left = y7; right = y8; end
                endcase
                sum = sum + (left + 0.5 * share * (right - left)) * share * step;
            end else begin
                sum = sum + y8 * (x - high);
            end
        end
        integral9 = sum;
    end
endfunction
