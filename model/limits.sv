package limits;
    function automatic real clip(real value, real low, real high);
        if (value < low) return low;
        if (value > high) return high;
        return value;
    endfunction
endpackage
