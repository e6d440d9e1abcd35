// Time and text helpers shared by the model and its testbench

  // Inside a larger expression Verilator reads $realtime as $time (whole ns), so it is copied
  // into a real variable before it is scaled.
  function automatic longint current_fs();
    real now;
    now = $realtime;
    return longint'(now * 1e6);
  endfunction

  task automatic wait_until(input longint target_fs);
    longint now_fs;
    now_fs = current_fs();
    if (target_fs > now_fs)
      #((target_fs - now_fs) * 1e-6);
  endtask

  function automatic longint seconds_to_fs(input real seconds);
    return longint'(seconds * 1e15);
  endfunction

  function automatic bit is_space(input byte character);
    // space, tab, line feed and carriage return
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A plain decimal number: optional sign, digits with an optional point, optional exponent.
  function automatic bit is_plain_number(input string text);
    int position;
    int digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  // Splits a line into words after dropping a # comment. A count of 4 means four or more.
  task automatic split_line(input string line, output int count, output string key, output string first_value,
                            output string second_value);
    int start;
    int position;
    string word;
    count = 0;
    key = "";
    first_value = "";
    second_value = "";
    position = 0;
    while (position < line.len() && line[position] != "#" && count < 4) begin
      if (is_space(line[position])) begin
        position++;
      end else begin
        start = position;
        while (position < line.len() && !is_space(line[position]) && line[position] != "#")
          position++;
        word = line.substr(start, position - 1);
        case (count)
          0: key = word;
          1: first_value = word;
          2: second_value = word;
          default: ;
        endcase
        count++;
      end
    end
  endtask
